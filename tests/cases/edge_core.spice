* core, extracted by Magic
.subckt core RWL0 RBL0 RBL1 VDDA
+ VSS
X0 RBL0 RWL0 xc0_0_rx VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2394 pd=2.25 as=0.1176 ps=1.12 w=0.84
+ l=0.45
X1 RBL1 VSS xc0_1_rx VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2394 pd=2.25 as=0.1176 ps=1.12 w=0.84 l=0.45
Cw0 RBL0 RBL1 1.3e-15
Cw1 RBL0 RWL0 1.2e-16
Cw2 RBL0 VSS 2.4e-15
Cw3 RBL0 xc0_0_rx 3e-17
Cw4 RBL0 xc0_1_rx 2e-16
Cw5 RBL1 VSS 1.5e-15
Cw6 RBL1 xc0_1_rx 3e-17
Cw7 RBL1 net_3_12_0_5 6e-17
Cw8 RWL0 VSS 7e-16
Cw9 RWL0 VDDA 2e-16
Cw10 VDDA VSS 2.3e-15
Cw11 VSS xc0_0_rx 4e-17
Cw12 VSS xc0_1_rx 4e-17
Cw13 xc0_0_rx xc0_1_rx 1e-17
.ends core
