* sa_latch, extracted by Magic
.subckt sa_latch BL BLB SAE PRE_N DOUT DOUTB VDD VSS
X0 q SAE BL VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15
X1 BLB SAE qb VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15
X2 tail SAE VSS VSS sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.8 as=0.14 ps=1.6 w=0.5 l=0.15
X3 VSS SAE tail VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.6 as=0.07 ps=0.8 w=0.5 l=0.15
X4 tail tail tail VSS sky130_fd_pr__nfet_01v8 ad=0.37 pd=3.2 as=0 ps=0 w=1.3 l=0.5
X5 q qb tail VSS sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.6 as=0.18 ps=1.6 w=1.3 l=0.5
X6 tail qb q VSS sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.6 as=0.18 ps=1.6 w=1.3 l=0.5
X7 qb q tail VSS sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.6 as=0.18 ps=1.6 w=1.3 l=0.5
X8 tail q qb VSS sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.6 as=0.18 ps=1.6 w=1.3 l=0.5
X9 tail tail tail VSS sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.6 as=0 ps=0 w=1.3 l=0.5
X10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.4 as=0 ps=0 w=0.42 l=0.15
X11 q qb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.15
X12 VDD qb q VDD sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.15
X13 qb q VDD VDD sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.15
X14 VDD q qb VDD sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.15
X15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.7 as=0 ps=0 w=0.42 l=0.15
X16 q PRE_N VDD VDD sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.4 w=0.42 l=0.15
X17 VDD PRE_N qb VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.4 as=0.06 ps=0.7 w=0.42 l=0.15
X18 qb PRE_N q VDD sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.15
X19 VSS qb DOUT VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15
X20 VDD qb DOUT VDD sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.2 as=0.24 ps=2.2 w=0.84 l=0.15
X21 DOUTB q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15
X22 DOUTB q VDD VDD sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.2 as=0.24 ps=2.2 w=0.84 l=0.15
Cw0 BL q 6e-17
Cw1 BLB qb 6e-17
Cw2 DOUT VSS 5e-16
Cw3 DOUTB VSS 4e-16
Cw4 SAE VSS 1e-15
Cw5 PRE_N VDD 3e-16
Cw6 q qb 2e-15
Cw7 q VDD 1.8e-15
Cw8 qb VDD 1.6e-15
Cw9 VSS tail 1.5e-15
Cw10 q tail 1e-15
Cw11 qb tail 1.2e-15
Cw12 SAE q 3e-16
Cw13 SAE qb 4e-16
Cw14 DOUT qb 2.5e-16
Cw15 DOUTB q 3e-16
Cw16 tail net_0_52_3_1 3e-17
Rfloat0 net_0_52_3_1 0 1e+15
.ends sa_latch
