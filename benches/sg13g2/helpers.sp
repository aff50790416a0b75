* sense-enable and precharge drivers and output load for the sg13g2 benches
* the second SAE stage drives the tail and isolation gates (2.6 um of gate at 0.13 um), and the first
* stage is a quarter of the second, so the SAE edge is no slower than a fan-out of four

.subckt sae_driver IN OUT VDDD VSS
Xfirst_n middle IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xfirst_p middle IN VDDD VDDD sg13_lv_pmos w=0.30u l=0.13u
Xsecond_n OUT middle VSS VSS sg13_lv_nmos w=0.60u l=0.13u
Xsecond_p OUT middle VDDD VDDD sg13_lv_pmos w=1.20u l=0.13u
.ends sae_driver

* the column's PRE_N buffer, of which the benches count only the share that sa_latch adds
.subckt pre_n_driver IN OUT VDDD VSS
Xbuffer IN OUT VDDD VSS sae_driver
.ends pre_n_driver

* four copies of the output inverter of sa_latch
.subckt fo4_load IN VDDL VSS
Xload1_n out1 IN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Xload1_p out1 IN VDDL VDDL sg13_lv_pmos w=0.60u l=0.13u
Xload2_n out2 IN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Xload2_p out2 IN VDDL VDDL sg13_lv_pmos w=0.60u l=0.13u
Xload3_n out3 IN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Xload3_p out3 IN VDDL VDDL sg13_lv_pmos w=0.60u l=0.13u
Xload4_n out4 IN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
Xload4_p out4 IN VDDL VDDL sg13_lv_pmos w=0.60u l=0.13u
.ends fo4_load
