* bit, extracted by Magic
.subckt bit RWL RBL VDDA VSS
X0 RBL RWL rx VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2394 pd=2.25 as=0.1176 ps=1.12 w=0.84 l=0.45
Cw0 RBL RWL 1e-16
Cw1 RBL VSS 4e-16
Cw2 RBL rx 3e-17
Cw3 RWL VSS 6e-16
Cw4 RWL VDDA 2e-16
Cw5 VDDA VSS 8e-16
Cw6 VSS rx 4e-17
.ends bit
