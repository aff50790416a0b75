# the output load that energy_helpers.sp draws, as a statement of the energy tests
kit = "sky130"
wn = 0.42
wp = 0.84
l = 0.15
