// Timing of the routed control and the bench cycles, in ns, for the harness, model, benches and flow.

// ROUTED CONTROL AT THE SLOW LIBRARIES
// CLK pin to the port, done pin to act falling; 5 % derate, rounded up to 10 ps.
// From a flow/run.py run of 2026-12-23 before commit 3ead45e. The flow constrained by these
// figures routes within every one of them (logic_flow in the clean-clone CI run of 3ead45e:
// 1.854, 2.103, 1.376, 3.824, 4.368 and 2.934 ns, setup slack 0.006 ns).
`define CLOCK_TO_ACT_FAST      1.86   // ss_n40C_1v60, act rising, latest
`define CLOCK_TO_REQUEST_FAST  2.13   // ss_n40C_1v60, latest of rd wr lv ra wd
`define DONE_TO_CLEAR_FAST     1.38   // ss_n40C_1v60, act falling
`define CLOCK_TO_ACT_LV        3.83   // ss_n40C_1v35
`define CLOCK_TO_REQUEST_LV    4.41   // ss_n40C_1v35
`define DONE_TO_CLEAR_LV       2.94   // ss_n40C_1v35

// LEAD OF ACT OVER THE REQUEST OUTPUTS
// Latest request less earliest act at each library, with half again on top. The lead bench
// makes act lead by these at ss_cold (slow library of the mode) and ff_hot (fast library).
// From the same flow run.
`define LEAD_SS_FAST    0.67   // 1.5 x 0.444, ss_n40C_1v60
`define LEAD_SS_LV      1.43   // 1.5 x 0.950, ss_n40C_1v35
`define LEAD_FF_FAST    0.21   // 1.5 x 0.139, ff_n40C_1v95
`define LEAD_FF_LV      0.32   // 1.5 x 0.208, ff_n40C_1v56

// CYCLE
// At least 1.1 times the loop from CLK to done falling at ss_cold, which the pattern benches
// measured as 8.79 ns (fast, 1.62 V, in a write) and 16.89 ns (low-voltage, 1.35 V) on the
// delays above.
`define CYCLE_FAST  9.7
`define CYCLE_LV   19.0

// DONE FALLING
// Latest fall of done after CLK in the same runs, for the recovery check of act's flop in the
// flow.
`define DONE_FALL_FAST  8.80
`define DONE_FALL_LV   16.89
