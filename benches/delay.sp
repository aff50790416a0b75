sa_latch sense delay, 100 mV input, both signs

* supplies
Vsupply vdd 0 {vdd}
Vground vss 0 0

* one 2.5 ns cycle with PRE_N low for 1.0 ns, the lowered bitline falling as PRE_N rises,
* SAE rises 0.55 ns later and falls 0.25 ns before PRE_N
Vprecharge precharge 0 pulse(0 {vdd} 1.0n 50p 50p 1.45n 2.5n)
Venable enable 0 pulse(0 {vdd} 1.55n 50p 50p 0.6n 2.5n)
Vhigh high 0 {vdd}
Vlow low 0 pulse({vdd} {vdd - 0.1} 1.0n 50p 50p 1.4n 2.5n)

* BL above BLB, DOUT rises
Xprecharge_bl precharge pre_n_bl vdd vss pre_n_driver
Xdriver_bl enable sae_bl vdd vss sae_driver
Xlatch_bl high low sae_bl pre_n_bl dout_bl doutb_bl vdd vss sa_latch
Xload_dout_bl dout_bl vdd vss fo4_load
Xload_doutb_bl doutb_bl vdd vss fo4_load

* BLB above BL, DOUTB rises
Xprecharge_blb precharge pre_n_blb vdd vss pre_n_driver
Xdriver_blb enable sae_blb vdd vss sae_driver
Xlatch_blb low high sae_blb pre_n_blb dout_blb doutb_blb vdd vss sa_latch
Xload_dout_blb dout_blb vdd vss fo4_load
Xload_doutb_blb doutb_blb vdd vss fo4_load

.control
tran 1p 2.5n 0 1p
let half = v(vdd)[0] / 2

* a measure that finds no crossing leaves its value at -1, so a sign whose right output
* never rises gives no figure at all rather than the other sign's
let sense_bl = -1
let sense_blb = -1
meas tran sense_bl trig v(sae_bl) val=$&half rise=1 targ v(dout_bl) val=$&half rise=1
meas tran sense_blb trig v(sae_blb) val=$&half rise=1 targ v(doutb_blb) val=$&half rise=1
if sense_bl > 0 & sense_blb > 0
  let t_sense_ps = sense_bl * 1e12
  if sense_blb > sense_bl
    let t_sense_ps = sense_blb * 1e12
  end
  print t_sense_ps
else
  echo the delay is not printed because the right output did not rise in both signs
end
.endc

.end
