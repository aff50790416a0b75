* sa_mirror with one finger a group, for the tests of farsen/analysis/eq27.py
.subckt sa_mirror BL BLB SAE DATA DATAB VDD VSS
X1 tail BL DATAB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
X2 DATA BLB tail VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
X3 tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
X4 DATAB DATAB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X5 VDD DATAB DATA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X6 tail tail tail VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
Cw1 DATA DATAB 1.5e-15
.ends sa_mirror
