sa_mirror decision, 100 mV input, both signs

* supplies, the sense amplifiers on a source of their own so that their current is read alone
Vsupply vdd 0 {vdd}
Vmirror vdd_mirror 0 {vdd}
Vground vss 0 0

* SAE rises 0.2 ns into the run and stays high past the decision, 2 ns after SAE crosses half VDD
Venable enable 0 pulse(0 {vdd} 0.2n 50p 50p 3n 10n)
Vhigh high 0 {vdd}
Vlow low 0 {vdd - 0.1}

* BL above BLB, DATA rises above DATAB
Xdriver_bl enable sae_bl vdd vss sae_driver
Xmirror_bl high low sae_bl data_bl datab_bl vdd_mirror vss sa_mirror
Xload_data_bl data_bl vdd vss fo4_load
Xload_datab_bl datab_bl vdd vss fo4_load

* BLB above BL, DATAB rises above DATA
Xdriver_blb enable sae_blb vdd vss sae_driver
Xmirror_blb low high sae_blb data_blb datab_blb vdd_mirror vss sa_mirror
Xload_data_blb data_blb vdd vss fo4_load
Xload_datab_blb datab_blb vdd vss fo4_load

.control
tran 1p 2.6n 0 1p
let half = v(vdd)[0] / 2
meas tran enable_bl when v(sae_bl)=$&half rise=1
meas tran enable_blb when v(sae_blb)=$&half rise=1
let judge = enable_bl + 2n
if enable_blb > enable_bl
  let judge = enable_blb + 2n
end

* each split in the sense that the input sets, so a right decision is positive in both signs
let split_bl = v(data_bl) - v(datab_bl)
let split_blb = v(datab_blb) - v(data_blb)
meas tran at_bl find split_bl at=$&judge
meas tran at_blb find split_blb at=$&judge
meas tran mirror_current find i(vmirror) at=$&judge
let split_mv = at_bl * 1e3
if at_blb < at_bl
  let split_mv = at_blb * 1e3
end
let i_sense_ua = -mirror_current / 2 * 1e6
print split_mv
print i_sense_ua

* a right decision is a split of the input's sign and at least the input's 100 mV
if split_mv >= 100
  let decision_ok = 1
else
  let decision_ok = 0
end
print decision_ok
.endc

.end
