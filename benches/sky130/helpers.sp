* sense-enable and precharge drivers and output load for the sky130 benches

.subckt sae_driver IN OUT VDDD VSS
Xfirst_n middle IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfirst_p middle IN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xsecond_n OUT middle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsecond_p OUT middle VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends sae_driver

* the column's PRE_N buffer, of which the benches count only the share that sa_latch adds
.subckt pre_n_driver IN OUT VDDD VSS
Xbuffer IN OUT VDDD VSS sae_driver
.ends pre_n_driver

.subckt fo4_load IN VDDL VSS
Xload1_n out1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xload1_p out1 IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xload2_n out2 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xload2_p out2 IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xload3_n out3 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xload3_p out3 IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xload4_n out4 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xload4_p out4 IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends fo4_load
