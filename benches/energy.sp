sa_latch energy per sense, one reset and one sense, both signs

* supplies
Vload_supply vload 0 {vdd}
Vground vss 0 0

* bitlines
Vhigh high 0 {vdd}
Vlow low 0 {vdd - 0.1}

* sense enable, three senses
Venable enable 0 pulse(0 {vdd} 0.2n 50p 50p 1n 2n)

* BL above BLB
Vsa_bl vsa_bl 0 {vdd}
Vdriver_bl vdriver_bl 0 {vdd}
Xdriver_bl enable sae_bl vdriver_bl vss sae_driver
Xlatch_bl high low sae_bl dout_bl doutb_bl vsa_bl vss sa_latch
Xload_dout_bl dout_bl vload vss fo4_load
Xload_doutb_bl doutb_bl vload vss fo4_load

* BLB above BL
Vsa_blb vsa_blb 0 {vdd}
Vdriver_blb vdriver_blb 0 {vdd}
Xdriver_blb enable sae_blb vdriver_blb vss sae_driver
Xlatch_blb low high sae_blb dout_blb doutb_blb vsa_blb vss sa_latch
Xload_dout_blb dout_blb vload vss fo4_load
Xload_doutb_blb doutb_blb vload vss fo4_load

.control
tran 1p 6n 0 1p
let supply = v(vload)[0]
let half = supply / 2

* a measure that finds no crossing leaves its time at -1, and then no figure is printed
let start_bl = -1
let stop_bl = -1
let next_bl = -1
let start_blb = -1
let stop_blb = -1
let next_blb = -1

* window from one SAE fall to the next, a whole reset and sense
meas tran start_bl when v(sae_bl)=$&half fall=1
meas tran stop_bl when v(sae_bl)=$&half fall=2
meas tran start_blb when v(sae_blb)=$&half fall=1
meas tran stop_blb when v(sae_blb)=$&half fall=2
meas tran next_bl when v(sae_bl)=$&half fall=3
meas tran next_blb when v(sae_blb)=$&half fall=3

if start_bl > 0 & stop_bl > 0 & next_bl > 0 & start_blb > 0 & stop_blb > 0 & next_blb > 0
  * the charge drawn over the window
  meas tran sa_bl integ i(vsa_bl) from=$&start_bl to=$&stop_bl
  meas tran driver_bl integ i(vdriver_bl) from=$&start_bl to=$&stop_bl
  meas tran sa_blb integ i(vsa_blb) from=$&start_blb to=$&stop_blb
  meas tran driver_blb integ i(vdriver_blb) from=$&start_blb to=$&stop_blb

  * the next cycle, which must draw the same if the window holds a whole cycle
  meas tran next_sa_bl integ i(vsa_bl) from=$&stop_bl to=$&next_bl
  meas tran next_driver_bl integ i(vdriver_bl) from=$&stop_bl to=$&next_bl
  meas tran next_sa_blb integ i(vsa_blb) from=$&stop_blb to=$&next_blb
  meas tran next_driver_blb integ i(vdriver_blb) from=$&stop_blb to=$&next_blb

  * energy from charge drawn
  let e_sa_bl = -sa_bl * supply * 1e15
  let e_driver_bl = -driver_bl * supply * 1e15
  let e_sa_blb = -sa_blb * supply * 1e15
  let e_driver_blb = -driver_blb * supply * 1e15

  let e_next_bl = -(next_sa_bl + next_driver_bl) * supply * 1e15
  let e_next_blb = -(next_sa_blb + next_driver_blb) * supply * 1e15

  let e_sa_fj = e_sa_bl
  let e_driver_fj = e_driver_bl
  let e_next_fj = e_next_bl
  if e_sa_blb + e_driver_blb > e_sa_bl + e_driver_bl
    let e_sa_fj = e_sa_blb
    let e_driver_fj = e_driver_blb
    let e_next_fj = e_next_blb
  end
  let e_sense_fj = e_sa_fj + e_driver_fj
  print e_sense_fj e_sa_fj e_driver_fj e_next_fj
else
  echo the energy is not printed because SAE did not fall three times in both signs
end
.endc

.end
