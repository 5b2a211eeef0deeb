tickselect checkerboard and inverse, fast mode
.include build/stim/pattern_fast.sp
.include benches/macro.sp
.option klu bypass=1 reltol=3e-3 vntol=1e-4 abstol=1e-10
.save v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(xdut.done) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
.save v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
.tran 100p {t_stop} 0 100p
.control
* XSPICE devices cut trtol to 1 unless xtrtol is set. These long runs judge logic levels
* only, so they keep the analog default of 7, bypass devices whose terminals have not moved,
* take a relative tolerance of 3e-3 and settle nodes near ground to 100 uV, not 1 uV.
set xtrtol=7
run
set wr_vecnames
set wr_singlescale
wrdata pattern_fast.dat v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.done) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15) v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
.endc
.end
