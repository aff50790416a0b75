* sa_latch, extracted by Magic
.subckt sa_latch BL BLB SAE PRE_N DOUT DOUTB VDD VSS
X0 q SAE BL VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15
X1 BLB SAE qb VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15
X2 q qb tail VSS sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.6 as=0.18 ps=1.6 w=1.3 l=0.5
X3 tail q qb VSS sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.6 as=0.2 ps=1.8 w=1.3 l=0.5
X4 DOUTB q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15
Cw0 q qb 2e-15
Cw1 q VDD 1.8e-15
Cw2 qb VDD 1.6e-15
Cw3 q tail 1e-15
Cw4 SAE qb 4e-16
Cw5 q q__a_3_7 5e-16
Rw0 q q__a_3_7 12.5
.ends sa_latch
