.subckt core RWL0 RBL0 RBL1 VDDA VSS

* ROW 0
xc0_0 RWL0 RBL0 VDDA VSS bit
xc0_1 VSS RBL1 VDDA VSS bit

* EDGE WIRING
* hand estimates
Crbl0 RBL0 VSS 4f
Crbl1 RBL1 VSS 4f
* END EDGE WIRING
.ends core
