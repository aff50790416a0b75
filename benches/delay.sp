sa_latch sense delay, 100 mV input, both signs

* supplies
Vsupply vdd 0 {vdd}
Vground vss 0 0

* bitlines
Vhigh high 0 {vdd}
Vlow low 0 {vdd - 0.1}

* sense enable
Venable enable 0 pulse(0 {vdd} 0.2n 50p 50p 1n 2n)

* BL above BLB, DOUT rises
Xdriver_bl enable sae_bl vdd vss sae_driver
Xlatch_bl high low sae_bl dout_bl doutb_bl vdd vss sa_latch
Xload_dout_bl dout_bl vdd vss fo4_load
Xload_doutb_bl doutb_bl vdd vss fo4_load

* BLB above BL, DOUTB rises
Xdriver_blb enable sae_blb vdd vss sae_driver
Xlatch_blb low high sae_blb dout_blb doutb_blb vdd vss sa_latch
Xload_dout_blb dout_blb vdd vss fo4_load
Xload_doutb_blb doutb_blb vdd vss fo4_load

.control
tran 1p 1.2n 0 1p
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
