* run at tt, 1.8 V, 27 C
.temp 27
.param vdd=1.8
.include cells.spice
Vsupply vdd 0 {vdd}
Vground vss 0 0
Venable enable 0 pulse(0 {vdd} 1.55n 50p 50p 0.6n 2.5n)
Vhigh high 0 {vdd}
Vlow low 0 pulse({vdd} {vdd - 0.1} 1.0n 50p 50p 1.4n 2.5n)
Xdriver_bl enable sae_bl vdd vss sae_driver
Xlatch_bl high low sae_bl vdd dout_bl doutb_bl vdd vss sa_latch
.end
