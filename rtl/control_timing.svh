// Timing of the routed control and the bench cycles, in ns, for the harness, model, benches and flow.

// ROUTED CONTROL AT THE SLOW LIBRARIES
// CLK pin to the port, done pin to act falling, 5 % derate. Every figure stands at least
// HARNESS_MARGIN or HARNESS_MARGIN_SHARE of the routed delay above that delay, whichever is
// larger, rounded up to 10 ps. The flow repairs against the figures less that margin.
// Routed delays from a flow/run.py run of 2026-12-23 on this file after commit 36bed13: 1.866,
// 2.111, 1.430, 3.852, 4.385 and 3.053 ns.
`define CLOCK_TO_ACT_FAST      1.94   // ss_n40C_1v60, act rising, latest
`define CLOCK_TO_REQUEST_FAST  2.20   // ss_n40C_1v60, latest of rd wr lv ra wd
`define DONE_TO_CLEAR_FAST     1.49   // ss_n40C_1v60, act falling
`define CLOCK_TO_ACT_LV        4.01   // ss_n40C_1v35
`define CLOCK_TO_REQUEST_LV    4.57   // ss_n40C_1v35
`define DONE_TO_CLEAR_LV       3.15   // ss_n40C_1v35
`define HARNESS_MARGIN         0.05
`define HARNESS_MARGIN_SHARE   0.03   // of the routed delay

// ROUTED CONTROL AT THE FAST LIBRARIES
// The same paths in the same run, rounded down to 10 ps, because at the fast corner the hazard
// is a race, which shorter delays make worse.
`define FF_CLOCK_TO_ACT_FAST      0.59   // ff_n40C_1v95
`define FF_CLOCK_TO_REQUEST_FAST  0.67   // ff_n40C_1v95
`define FF_DONE_TO_CLEAR_FAST     0.44   // ff_n40C_1v95
`define FF_CLOCK_TO_ACT_LV        0.89   // ff_n40C_1v56
`define FF_CLOCK_TO_REQUEST_LV    1.01   // ff_n40C_1v56
`define FF_DONE_TO_CLEAR_LV       0.65   // ff_n40C_1v56

// LEAD OF ACT OVER THE REQUEST OUTPUTS
// Latest request less earliest act at each library, with half again on top, from the flow run
// of commit 3ead45e. The lead bench makes act lead by these at ss_cold (slow library of the
// mode) and ff_hot (fast library). The run above leads by less (0.422, 0.899, 0.133 and
// 0.197 ns), so the figures are kept.
`define LEAD_SS_FAST    0.67   // 1.5 x 0.444, ss_n40C_1v60
`define LEAD_SS_LV      1.43   // 1.5 x 0.950, ss_n40C_1v35
`define LEAD_FF_FAST    0.21   // 1.5 x 0.139, ff_n40C_1v95
`define LEAD_FF_LV      0.32   // 1.5 x 0.208, ff_n40C_1v56

// CYCLE
// At least 1.1 times the loop from CLK to done falling at ss_cold, which the pattern benches
// measured as 9.006 ns (fast, 1.62 V) and 17.297 ns (low-voltage, 1.35 V) on the harness
// figures above, in signoff sim runs before the commit that brought them.
`define CYCLE_FAST  9.91
`define CYCLE_LV   19.03

// DONE FALLING
// Latest fall of done after CLK in the same runs, for the recovery check of act's flop in the
// flow.
`define DONE_FALL_FAST  9.01
`define DONE_FALL_LV   17.30
