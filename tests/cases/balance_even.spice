* sa_latch, extracted by Magic
.subckt sa_latch BL BLB SAE PRE_N DOUT DOUTB VDD VSS
X0 q SAE BL VDD sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X1 BLB SAE qb VDD sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X2 q qb tail VSS sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.5
X3 tail q qb VSS sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.58 as=0.182 ps=1.58 w=1.3 l=0.5
X4 q qb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X5 VDD q qb VDD sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
Cw0 q qb 1.60292e-15
Cw1 q VDD 1.67205e-15
Cw2 qb VDD 1.67205e-15
Cw3 q tail 1.08117e-15
Cw4 qb tail 1.08117e-15
Cw5 SAE q 5.1237e-16
Cw6 SAE qb 5.1237e-16
.ends sa_latch
