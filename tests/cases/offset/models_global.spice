* made-up mismatch constants in the form of the kit's models_global.spice
.param
+ sw_mm_tox_lv = {3.443e-03*sw_tox_lv_nom} ;  oxide
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 4.000e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 6.000e-03 ;  Pmos VT
