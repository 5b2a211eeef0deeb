ctrl harness timing with the control in d_cosim

.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/ctrl.sp
.temp 27
.param vdd=1.8

* SUPPLY
Vvddl vddl 0 {vdd}

* CONTROL
Xctrl clk rst_n ce we mode a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ done act rd wr lv ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13
+ wd14 wd15 vddl 0 ctrl

* DONE LOOP
* Two delay gates stand in for the word line, replica and sae path, so act clears itself.
Xdelay1 act 0 0 vddl vddl act_late sky130_fd_sc_hd__dlygate4sd3_1
Xdelay2 act_late 0 0 vddl vddl done sky130_fd_sc_hd__dlygate4sd3_1
Cact act 0 20f   $ decoder and timing inputs
Crd rd 0 5f
Cwr wr 0 5f
Clv lv 0 5f

* STIMULUS
* Reset, a read, a clock with CE low, a low-voltage write, a fast read, then reset again. The
* edges are far apart, because the low-voltage clear of act takes over 3 ns.
Vrst_n rst_n 0 pwl(0 0 4n 0 4.1n {vdd} 70n {vdd} 70.1n 0)
Vclk clk 0 pwl(0 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0 20n 0 20.1n {vdd} 22n {vdd} 22.1n 0
+ 35n 0 35.1n {vdd} 37n {vdd} 37.1n 0 55n 0 55.1n {vdd} 57n {vdd} 57.1n 0)
Vce ce 0 pwl(0 0 3n 0 3.1n {vdd} 18n {vdd} 18.1n 0 33n 0 33.1n {vdd})
Vwe we 0 pwl(0 0 18n 0 18.1n {vdd} 52n {vdd} 52.1n 0)
Vmode mode 0 pwl(0 0 18n 0 18.1n {vdd} 52n {vdd} 52.1n 0)

* address 5, 10, 10, 3
Va0 a0 0 pwl(0 0 3n 0 3.1n {vdd} 18n {vdd} 18.1n 0 52n 0 52.1n {vdd})
Va1 a1 0 pwl(0 0 18n 0 18.1n {vdd})
Va2 a2 0 pwl(0 0 3n 0 3.1n {vdd} 18n {vdd} 18.1n 0)
Va3 a3 0 pwl(0 0 18n 0 18.1n {vdd} 52n {vdd} 52.1n 0)

* data A5C3, 5A3C, 5A3C, 0FF0 (hex)
Vd0 d0 0 pwl(0 0 3n 0 3.1n {vdd} 18n {vdd} 18.1n 0)
Vd1 d1 0 pwl(0 0 3n 0 3.1n {vdd} 18n {vdd} 18.1n 0)
Vd2 d2 0 pwl(0 0 18n 0 18.1n {vdd} 52n {vdd} 52.1n 0)
Vd3 d3 0 pwl(0 0 18n 0 18.1n {vdd} 52n {vdd} 52.1n 0)
Vd4 d4 0 pwl(0 0 18n 0 18.1n {vdd})
Vd5 d5 0 pwl(0 0 18n 0 18.1n {vdd})
Vd6 d6 0 pwl(0 0 3n 0 3.1n {vdd} 18n {vdd} 18.1n 0 52n 0 52.1n {vdd})
Vd7 d7 0 pwl(0 0 3n 0 3.1n {vdd} 18n {vdd} 18.1n 0 52n 0 52.1n {vdd})
Vd8 d8 0 pwl(0 0 3n 0 3.1n {vdd} 18n {vdd} 18.1n 0 52n 0 52.1n {vdd})
Vd9 d9 0 pwl(0 0 18n 0 18.1n {vdd})
Vd10 d10 0 pwl(0 0 3n 0 3.1n {vdd} 18n {vdd} 18.1n 0 52n 0 52.1n {vdd})
Vd11 d11 0 pwl(0 0 18n 0 18.1n {vdd})
Vd12 d12 0 pwl(0 0 18n 0 18.1n {vdd} 52n {vdd} 52.1n 0)
Vd13 d13 0 pwl(0 0 3n 0 3.1n {vdd} 18n {vdd} 18.1n 0)
Vd14 d14 0 pwl(0 0 18n 0 18.1n {vdd} 52n {vdd} 52.1n 0)
Vd15 d15 0 pwl(0 0 3n 0 3.1n {vdd} 18n {vdd} 18.1n 0)

.control
save vddl clk done act rd wr lv ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10
+ wd11 wd12 wd13 wd14 wd15
tran 5p 76n 0 20p

* OUTPUT WORDS
let half = mean(v(vddl)) / 2
let flags = (v(act) gt half) + 2 * (v(rd) gt half) + 4 * (v(wr) gt half) + 8 * (v(lv) gt half)
let address = (v(ra0) gt half) + 2 * (v(ra1) gt half) + 4 * (v(ra2) gt half) + 8 * (v(ra3) gt half)
let data = (v(wd0) gt half) + 2 * (v(wd1) gt half) + 4 * (v(wd2) gt half) + 8 * (v(wd3) gt half)
let data = data + 16 * (v(wd4) gt half) + 32 * (v(wd5) gt half) + 64 * (v(wd6) gt half)
let data = data + 128 * (v(wd7) gt half) + 256 * (v(wd8) gt half) + 512 * (v(wd9) gt half)
let data = data + 1024 * (v(wd10) gt half) + 2048 * (v(wd11) gt half) + 4096 * (v(wd12) gt half)
let data = data + 8192 * (v(wd13) gt half) + 16384 * (v(wd14) gt half) + 32768 * (v(wd15) gt half)

* STATE AT EACH STEP
meas tran flags_reset find flags at=3.9n
meas tran address_reset find address at=3.9n
meas tran data_reset find data at=3.9n
meas tran flags_read find flags at=8n
meas tran address_read find address at=8n
meas tran data_read find data at=8n
meas tran flags_idle find flags at=30n
meas tran address_idle find address at=30n
meas tran data_idle find data at=30n
meas tran act_idle_max max v(act) from=20n to=33n
meas tran flags_write find flags at=40n
meas tran address_write find address at=40n
meas tran data_write find data at=40n
meas tran flags_fast find flags at=58n
meas tran address_fast find address at=58n
meas tran data_fast find data at=58n
meas tran flags_rereset find flags at=74.5n
meas tran address_rereset find address at=74.5n
meas tran data_rereset find data at=74.5n

* DELAYS
meas tran act_rise_read trig v(clk) val=$&half rise=1 targ v(act) val=$&half td=4n rise=1
meas tran rd_rise_read trig v(clk) val=$&half rise=1 targ v(rd) val=$&half td=4n rise=1
meas tran ra0_rise_read trig v(clk) val=$&half rise=1 targ v(ra0) val=$&half td=4n rise=1
meas tran act_clear_read trig v(done) val=$&half td=4n rise=1 targ v(act) val=$&half td=4n fall=1
meas tran act_rise_write trig v(clk) val=$&half rise=3 targ v(act) val=$&half td=4n rise=2
meas tran lv_rise_write trig v(clk) val=$&half rise=3 targ v(lv) val=$&half td=4n rise=1
meas tran wd14_rise_write trig v(clk) val=$&half rise=3 targ v(wd14) val=$&half td=4n rise=1
meas tran act_clear_write trig v(done) val=$&half td=4n rise=2 targ v(act) val=$&half td=4n fall=2
meas tran act_rise_fast trig v(clk) val=$&half rise=4 targ v(act) val=$&half td=4n rise=3
meas tran lv_fall_fast trig v(clk) val=$&half rise=4 targ v(lv) val=$&half td=4n fall=1
.endc

.end
