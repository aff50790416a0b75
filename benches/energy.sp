sa_latch energy per sense, one reset and one sense, both signs

* supplies
Vload_supply vload 0 {vdd}
Vground vss 0 0

* the cycle of the delay bench, three senses
Vprecharge precharge 0 pulse(0 {vdd} 1.0n 50p 50p 1.45n 2.5n)
Venable enable 0 pulse(0 {vdd} 1.55n 50p 50p 0.6n 2.5n)

* BL above BLB
Vsa_bl vsa_bl 0 {vdd}
Vdriver_bl vdriver_bl 0 {vdd}
Vpre_bl vpre_bl 0 {vdd}
Vhigh_bl high_bl 0 {vdd}
Vlow_bl low_bl 0 pulse({vdd} {vdd - 0.1} 1.0n 50p 50p 1.4n 2.5n)
Xprecharge_bl precharge pre_n_bl vpre_bl vss pre_n_driver
Xdriver_bl enable sae_bl vdriver_bl vss sae_driver
Xlatch_bl high_bl low_bl sae_bl pre_n_bl dout_bl doutb_bl vsa_bl vss sa_latch
Xload_dout_bl dout_bl vload vss fo4_load
Xload_doutb_bl doutb_bl vload vss fo4_load

* BLB above BL
Vsa_blb vsa_blb 0 {vdd}
Vdriver_blb vdriver_blb 0 {vdd}
Vpre_blb vpre_blb 0 {vdd}
Vhigh_blb high_blb 0 {vdd}
Vlow_blb low_blb 0 pulse({vdd} {vdd - 0.1} 1.0n 50p 50p 1.4n 2.5n)
Xprecharge_blb precharge pre_n_blb vpre_blb vss pre_n_driver
Xdriver_blb enable sae_blb vdriver_blb vss sae_driver
Xlatch_blb low_blb high_blb sae_blb pre_n_blb dout_blb doutb_blb vsa_blb vss sa_latch
Xload_dout_blb dout_blb vload vss fo4_load
Xload_doutb_blb doutb_blb vload vss fo4_load

* the PRE_N buffer with nothing attached, whose draw is taken off the other two
Vpre_alone vpre_alone 0 {vdd}
Xprecharge_alone precharge pre_n_alone vpre_alone vss pre_n_driver

.control
tran 1p 7.5n 0 1p
let supply = v(vload)[0]
let half = supply / 2

* power into each bitline, as the bitline sources deliver it
let p_high_bl = -v(high_bl) * i(vhigh_bl)
let p_low_bl = -v(low_bl) * i(vlow_bl)
let p_high_blb = -v(high_blb) * i(vhigh_blb)
let p_low_blb = -v(low_blb) * i(vlow_blb)

* count only what a bitline source delivers, because the latch nodes push charge back into the
* lowered bitline as they follow it, and a column does not get that energy back
let p_high_bl = (p_high_bl + abs(p_high_bl)) / 2
let p_low_bl = (p_low_bl + abs(p_low_bl)) / 2
let p_high_blb = (p_high_blb + abs(p_high_blb)) / 2
let p_low_blb = (p_low_blb + abs(p_low_blb)) / 2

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
meas tran next_bl when v(sae_bl)=$&half fall=3
meas tran start_blb when v(sae_blb)=$&half fall=1
meas tran stop_blb when v(sae_blb)=$&half fall=2
meas tran next_blb when v(sae_blb)=$&half fall=3

if start_bl > 0 & stop_bl > 0 & next_bl > 0 & start_blb > 0 & stop_blb > 0 & next_blb > 0
  * charge and energy drawn over the window
  meas tran sa_bl integ i(vsa_bl) from=$&start_bl to=$&stop_bl
  meas tran driver_bl integ i(vdriver_bl) from=$&start_bl to=$&stop_bl
  meas tran pre_bl integ i(vpre_bl) from=$&start_bl to=$&stop_bl
  meas tran pre_alone_bl integ i(vpre_alone) from=$&start_bl to=$&stop_bl
  meas tran high_bl integ p_high_bl from=$&start_bl to=$&stop_bl
  meas tran low_bl integ p_low_bl from=$&start_bl to=$&stop_bl
  meas tran sa_blb integ i(vsa_blb) from=$&start_blb to=$&stop_blb
  meas tran driver_blb integ i(vdriver_blb) from=$&start_blb to=$&stop_blb
  meas tran pre_blb integ i(vpre_blb) from=$&start_blb to=$&stop_blb
  meas tran pre_alone_blb integ i(vpre_alone) from=$&start_blb to=$&stop_blb
  meas tran high_blb integ p_high_blb from=$&start_blb to=$&stop_blb
  meas tran low_blb integ p_low_blb from=$&start_blb to=$&stop_blb

  * the next cycle, which must draw the same if the window holds a whole cycle
  meas tran next_sa_bl integ i(vsa_bl) from=$&stop_bl to=$&next_bl
  meas tran next_driver_bl integ i(vdriver_bl) from=$&stop_bl to=$&next_bl
  meas tran next_pre_bl integ i(vpre_bl) from=$&stop_bl to=$&next_bl
  meas tran next_pre_alone_bl integ i(vpre_alone) from=$&stop_bl to=$&next_bl
  meas tran next_high_bl integ p_high_bl from=$&stop_bl to=$&next_bl
  meas tran next_low_bl integ p_low_bl from=$&stop_bl to=$&next_bl
  meas tran next_sa_blb integ i(vsa_blb) from=$&stop_blb to=$&next_blb
  meas tran next_driver_blb integ i(vdriver_blb) from=$&stop_blb to=$&next_blb
  meas tran next_pre_blb integ i(vpre_blb) from=$&stop_blb to=$&next_blb
  meas tran next_pre_alone_blb integ i(vpre_alone) from=$&stop_blb to=$&next_blb
  meas tran next_high_blb integ p_high_blb from=$&stop_blb to=$&next_blb
  meas tran next_low_blb integ p_low_blb from=$&stop_blb to=$&next_blb

  * energy in fJ by source
  let e_sa_bl = -sa_bl * supply * 1e15
  let e_driver_bl = -driver_bl * supply * 1e15
  let e_pre_bl = -(pre_bl - pre_alone_bl) * supply * 1e15
  let e_bitline_bl = (high_bl + low_bl) * 1e15
  let e_sa_blb = -sa_blb * supply * 1e15
  let e_driver_blb = -driver_blb * supply * 1e15
  let e_pre_blb = -(pre_blb - pre_alone_blb) * supply * 1e15
  let e_bitline_blb = (high_blb + low_blb) * 1e15

  let e_next_bl = -(next_sa_bl + next_driver_bl + next_pre_bl - next_pre_alone_bl) * supply * 1e15
  let e_next_bl = e_next_bl + (next_high_bl + next_low_bl) * 1e15
  let e_next_blb = -(next_sa_blb + next_driver_blb + next_pre_blb - next_pre_alone_blb) * supply * 1e15
  let e_next_blb = e_next_blb + (next_high_blb + next_low_blb) * 1e15

  let e_sa_fj = e_sa_bl
  let e_driver_fj = e_driver_bl
  let e_pre_fj = e_pre_bl
  let e_bitline_fj = e_bitline_bl
  let e_next_fj = e_next_bl
  if e_sa_blb + e_driver_blb + e_pre_blb + e_bitline_blb > e_sa_bl + e_driver_bl + e_pre_bl + e_bitline_bl
    let e_sa_fj = e_sa_blb
    let e_driver_fj = e_driver_blb
    let e_pre_fj = e_pre_blb
    let e_bitline_fj = e_bitline_blb
    let e_next_fj = e_next_blb
  end
  let e_sense_fj = e_sa_fj + e_driver_fj + e_pre_fj + e_bitline_fj
  print e_sense_fj e_sa_fj e_driver_fj e_pre_fj e_bitline_fj e_next_fj
else
  echo the energy is not printed because SAE did not fall three times in both signs
end
.endc

.end
