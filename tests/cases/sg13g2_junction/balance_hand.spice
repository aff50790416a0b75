* sa_latch, extracted by Magic
.subckt sa_latch BL BLB SAE PRE_N DOUT DOUTB VDD VSS
X0 q SAE BL VDD sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.3u pre_layout=0
X1 BLB SAE qb VDD sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.3u pre_layout=0
X2 q qb tail VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.4u pre_layout=0
X3 tail q qb VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=0.4u pre_layout=0
X4 DOUTB q VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
Cw0 q qb 2.7f
Cw1 q VDD 2.2f
Cw2 qb VDD 2f
Cw3 q tail 0.5f
Cw4 SAE qb 0.4f
Cw5 q q__a_3_7 0.4f
Rw0 q q__a_3_7 12.5
.ends sa_latch
