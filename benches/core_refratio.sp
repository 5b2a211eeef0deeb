tickselect drawn core: reference column current over a bit cell read as 0
vvdda vdda 0 {vdd}

* Row 0 is written to 0 with WBL low and WBLB high (the other columns likewise), then read.
* Both read bit lines are held at the supply, so each source carries its column's discharge current.
vwwl0 wwl0 0 pwl(0 0 0.2n 0 0.3n {vdd} 1.5n {vdd} 1.6n 0)
vrwl0 rwl0 0 pwl(0 0 2n 0 2.1n {vdd})
vwbl0 wbl0 0 0
vwblb0 wblb0 0 {vdd}
vrbl0 rbl0 0 {vdd}
vrblref rblref 0 {vdd}
xcore rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wbl0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 wblb0 vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vdda rbl0 vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda rblref
+ vdda vdda 0 core

.tran 10p 3.5n
.save i(vrbl0) i(vrblref)
.control
run
meas tran i_bit avg i(vrbl0) from=3n to=3.5n
meas tran i_ref avg i(vrblref) from=3n to=3.5n
let ref_ratio = i_ref / i_bit
print ref_ratio
.endc
.end
