tickselect read access, low-voltage mode, against fast mode at the same supply
.include build/stim/access_lv.sp
.include benches/macro.sp
.option klu
.save v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.done) v(xdut.rrwl) v(xdut.rblrep) v(xdut.rwl5) v(xdut.rwl10)
.tran 100p {t_stop} 0 100p
.control
run
set wr_vecnames
set wr_singlescale
wrdata access_lv.dat v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.done) v(xdut.rrwl) v(xdut.rblrep) v(xdut.rwl5) v(xdut.rwl10)
.endc
.end
