* made-up threshold expressions in the form of the kit's models_fet.spice
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w}
+ sa = 0 sb = 0 sd = 0
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}
+ swx_nrds = {89.1*nf/w+443.5}

Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
* + deltox = {sw_mm_tox_lv*AGAUSS(0,1.0,1)}
+ delvto = {swx_vth*(0.01*8/l+0.92)}

.model nshort_model.1 nmos
+ level = 54
.ends

.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w}
+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8+sw_vth0_sky130_fd_pr__pfet_01v8_mc)*(0.02*8/l+0.98)+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model pshort_model.1 pmos
+ level = 54
.ends
