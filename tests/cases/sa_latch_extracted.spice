* sa_latch, extracted by Magic
.subckt sa_latch BL BLB SAE DOUT DOUTB VDD VSS
X0 tail SAE VSS VSS sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.6 as=0.15 ps=1.6 w=0.5 l=0.15
X1 di BL tail VSS sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.6 as=0.075 ps=0.8 w=0.5 l=0.5
X2 tail BLB dib VSS sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.15 ps=1.6 w=0.5 l=0.5
X3 tail tail tail VSS sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.6 as=0 ps=0 w=0.5 l=0.5
X4 lat latb di VSS sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X5 dib lat latb VSS sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X6 lat latb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X7 VDD lat latb VDD sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X8 lat SAE VDD VDD sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X9 latb SAE VDD VDD sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X10 lat SAE latb VDD sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X11 di SAE VDD VDD sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X12 VDD SAE dib VDD sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X13 di SAE dib VDD sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X14 DOUT lat VSS VSS sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X15 DOUT lat VDD VDD sky130_fd_pr__pfet_01v8 ad=0.252 pd=2.28 as=0.252 ps=2.28 w=0.84 l=0.15
X16 VSS latb DOUTB VSS sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X17 DOUTB latb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.252 pd=2.28 as=0.252 ps=2.28 w=0.84 l=0.15
Cw0 BL di 2e-17
Cw1 DOUT VSS 5e-16
Cw2 DOUTB VSS 4e-16
Cw3 SAE VSS 1e-15
Cw4 di dib 1e-16
Cw5 lat latb 2e-16
Cw6 lat VSS 3e-16
Cw7 latb VDD 2.5e-16
Cw8 VSS tail 2e-16
Cw9 VSS dib 1e-16
Cw10 lat net_0_52_3_1 3e-17
Rfloat0 net_0_52_3_1 0 1e+15
.ends sa_latch
