Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked
concrete cases through it. A second review of the plan followed (cases S1 to S3). Cases R12 to
R15 come from measurements on the first whole macro. The changes made for them (replica path
copy, one replica word line with mode-gated drivers, read rows closed at the trip, the
four-device reference cell, write data loaded only in writes, standard-Vt sampler PMOS and the
slice driven by the decoder) were then read by a reviewer who had no part in them, with the
specification and the changed plan (cases R16 to R22). Each finding is
listed with its failing case, its severity, the fix and the test or run that covers it. The runs
named here are benches of ``signoff/tickselect.toml``; the project rows are in the same file.
The figures in the failing cases up to S3 are the reviewers' hand calculations on the plan,
not simulations. R12 to R15 give measured figures, and R16 to R22 say which of theirs are hand
calculations and which come from runs. R23 and R24 come from the routed control and the
control's testbench, and R25 to R28 from a review of the change tried for R23, in a table of
their own below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``act`` enabled the row gates while the new address was still crossing the predecoders, so
       the previous row's word line fired for 0.25 to 0.4 ns at every access.
     - fatal
     - The predecoders are gated by ``act`` delayed four stages against the address buffers'
       two; row gates take predecoded lines only; the replica row runs through a copy of the
       same stages.
     - ``pattern_fast`` and ``pattern_lv`` at every corner (inverse data into neighbouring rows);
       rows ``wordline_peak_fast`` and ``wordline_peak_lv`` (unselected word lines below 10 % of
       VDD, also through the supply ramp)
   * - R2
     - A PMOS-only sampler stops conducting about 1 V above ground, and the swing at ``sae`` is
       larger than planned, so both sampled inputs could stall while a bitline-side margin passed.
     - fatal
     - CMOS transmission-gate samplers; the margin is taken on the amp's sampled nodes; RBLREF
       at ``sae`` must stay 0.2 V above the input pair's threshold.
     - ``sense`` rows at ss_cold and ff_hot; row ``rblref_headroom``; ``access_lv`` and
       ``pattern_lv`` at ss_cold
   * - R3
     - Sixteen samplers on RBLREF against one on each RBL gave RBLREF sixteen times the channel
       charge and load, taking up to the whole read-1 differential.
     - serious
     - Each RBL and RBLREP carry a dummy sampling load equal to the other fifteen amp inputs.
     - ``sense`` rows, with all sixteen amp inputs on RBLREF
   * - R4
     - ``done`` cleared ``act`` and restarted the RBL precharge before ``sae`` had isolated the
       samplers, erasing the differential.
     - serious
     - RBL and RBLREF precharge stay off while ``act`` or ``sae`` is high; ``done`` comes after
       the ``sae`` buffer; the benches clear ``act`` 0.15 ns after ``done``.
     - ``pattern_fast``, ``pattern_lv`` and ``access_fast`` at ff_hot, which since commit 855270e
       clear ``act`` on the fast libraries' own delay (0.44 ns fast, 0.65 ns low-voltage)
   * - R5
     - A write-bitline precharge on ``act`` restored both write bitlines while the word line was
       still falling, and a weak cell could flip back.
     - serious
     - Write bitlines are never precharged; the cross-coupled driver keeps the last data.
     - ``pattern_fast`` and ``pattern_lv`` at every corner (each write is read back)
   * - R6
     - The timing block had neither ``rd`` nor ``act``, so ``sae`` fired in writes, and ``lv``
       never reached the replica.
     - moderate
     - ``sae`` gated by ``rd``; ``act`` to the timing block; ``lv`` turns off the drivers of
       eight of the ten replica cells on RRWL in low-voltage mode (since R12).
     - rows ``q_hold_in_writes_fast`` and ``q_hold_in_writes_lv`` (no Q transition in a write);
       row ``replica_lv_slower`` (the low-voltage replica at least 1.5 times slower at 1.35 V)
   * - R7
     - The hold and write rows had no corners and would have run at typical alone.
     - serious
     - The locked hold and write rows list all five corners.
     - the locked rows ``hold_margin_*`` and ``write_margin_*``
   * - R8
     - The plan's run times came to about 55 minutes on 8 cores before layout, flow and faults.
     - serious
     - Caps on each run; faults aimed at short benches; CPU time of every bench reported.
     - the run-time table of the README
   * - R9
     - A 0.6 ns clock-to-output allowance is below the kit's flip-flop alone.
     - serious
     - The cosimulated control delays its outputs by 1.0 ns (fast) and 2.0 ns (low-voltage).
     - ``access_fast``, ``access_lv``; the flow's slack rows are pending with the flow
   * - R10
     - With the sampling loads every read bitline is about 50 fF, and the read energy about
       4.7 pJ rather than 2.1 pJ.
     - moderate
     - Budgets updated; the limit of 8 pJ still holds.
     - ``read_energy``
   * - R11
     - The leakage bench read VDDA alone while the read-stack leakage flowed from a precharge on
       VDD.
     - moderate
     - RBL precharge on VDDA; the figure is the macro's idle current from VDD and VDDA.
     - ``array_leakage`` (stretch)
   * - S1
     - The routed control may deliver ``ra`` later than ``act`` (1.2 ns against 1.9 ns in
       low-voltage mode), so the predecoders decode the previous address for about 0.5 ns and a
       write can corrupt the previously addressed word.
     - serious
     - The benches give every control output exactly the same delay, which is the worst skew
       allowed once the routed control is constrained so that ``act`` never leads ``ra``, ``rd``,
       ``wr``, ``lv`` and ``wd``. The flow script holds the routed control to that constraint.
     - ``pattern_fast`` and ``pattern_lv`` at every corner; rows ``logic_act_lag_slow`` and
       ``logic_act_lag_fast`` of the flow
   * - S2
     - The sense margin rows improve as the amplifier inputs starve, so a sample whose amp
       resolves late can pass while its read fails.
     - serious
     - The offset of a second amp instance is bisected at the level of the live amp's sampled
       reference node, driven by the ``sae`` waveform recorded from the same sample's read. A
       sample whose output latch holds the wrong bit after ``sae`` falls prints a failing margin
       (-1000 mV).
     - ``sense`` rows; row ``rblref_headroom``
   * - S3
     - ``done`` came from the ``rd``-gated ``sae`` buffer, so a write never ended.
     - serious
     - ``done`` comes from an ungated branch matched to the ``sae`` buffer; only the amps'
       ``sae`` is gated by ``rd``.
     - ``pattern_fast`` and ``pattern_lv`` (every write ends and is read back); rows
       ``q_hold_in_writes_fast`` and ``q_hold_in_writes_lv``
   * - R12
     - Measured at ss_cold, 1.62 V on the schematic: the replica word line led the selected read
       word line by 370 to 400 ps (700 to 750 ps in low-voltage mode at 1.35 V), so ``sae``
       fired 0.34 ns after the read word line. The NOR2 that closes the rows at ``sae`` was in
       the read row path alone, and the sense slice drove both word lines through equal stand-in
       stages, so its rows were judged on timing the macro did not have. Fast mode had no
       mismatch run.
     - serious
     - The replica row is a copy of the read row path, gate for gate and load for load, with
       one replica word line whose load sits between the all-0 and all-1 words. The sense slice
       drives its word lines through the decoder netlist.
     - rows ``replica_skew_fast`` and ``replica_skew_lv`` (at most 50 ps, access benches, every
       corner); rows ``sense_fast_margin_*`` (30 samples at ss_cold and ff_hot, 1.62 V); the
       slice against the macro in the README
   * - R13
     - In the same run the read-1 differential was about 30 % below the read-0 differential.
       RBLREF carries about 8 fF more wire than a read bitline, and the half-width reference
       pair drew 0.415 to 0.50 of the cell current over the corners.
     - moderate
     - Four full-width devices in series in the reference cell, 0.50 to 0.52 of the cell
       current over the corners (DC, schematic, a one-off deck).
     - ``sense`` rows in both modes; row ``reference_over_bit`` of ``signoff/core.toml`` on the
       extracted core
   * - R14
     - The energy bench's read changed one address bit and no D pin. Words 8 and 7 with every
       address bit, D pin and Q output changing took 8.25 pJ in the ``energy`` bench at tt on the
       schematic, against 7.93 pJ for the bench's own read, over the 8 pJ limit.
     - serious
     - The bench reads that worst case. ``wd`` is loaded only in writes. The read rows close at
       the trip, and the sampler PMOS are standard-Vt at minimum length.
     - row ``read_energy`` (``energy`` at tt)
   * - R15
     - A clean-clone CI run took 284 CPU minutes, more than a two-core machine can give in
       CI's 120 minutes.
     - serious
     - ``.ic`` in place of writes that the access, energy and leakage benches do not judge,
       shorter leakage idle window, relative tolerance of 3e-3 in the pattern runs, KLU in the
       sense slice, and no more runs at a time than memory holds. The clean-clone run of d689dc1
       still cost 233 CPU minutes, so the budget is missed.
     - the run-time table of the README; key ``ci_cpu_budget`` of ``signoff/pending``
   * - R16
     - Hand calculation and a run at ss_cold, 1.35 V with extracted leaf cells: with the drivers
       of eight replica cells off in low-voltage mode their access gates lose most of their
       channel (about 2.5 against 0.7 fF each), so RRWL was light and the skew 68 ps.
     - serious
     - Six dummy gates on RRWL take their channel from REPEN and load it in low-voltage mode
       only.
     - row ``replica_skew_lv``
   * - R17
     - Run at ss_cold, 1.35 V: on a read after reset or a write, ``rden`` (one NOR2 into about
       62 fF) crossed half supply after ``row_en``, so the read row gate waited on it while the
       replica row gate did not, about 22 ps of skew.
     - serious
     - Two NOR2s in parallel drive ``rden`` (and two in the replica copy). ``rden`` now rises
       0.9 ns before the predecoded lines at that corner.
     - rows ``replica_skew_fast`` and ``replica_skew_lv``; the first read of each access bench
       follows reset, with ``rd`` low before it as after a write
   * - R18
     - Each replica predecoded line fed seven row gates, against eight on a real predecoded
       line, so RRWL led by about 6 ps at 1.62 V and 12 ps at 1.35 V (hand calculation).
     - minor
     - The eighth gate is added as a dummy on each line.
     - rows ``replica_skew_fast`` and ``replica_skew_lv``
   * - R19
     - Runs at ss_cold and ff_hot: ``sae`` rises while the read word line is still near half
       supply, so the read bitlines keep falling after the amps have sampled, by about 70 mV,
       and the sampling instant rests on two unlike paths from the trip.
     - moderate
     - No change. The amps isolate their inputs at ``sae``, and the margin rows measure the
       sampled differential, so the race moves the margin and the energy, which the rows hold,
       and not the read. No row holds the word line at ``sae``.
     - ``sense`` rows at ss_cold and ff_hot in both modes; row ``read_energy``; ``make
       crossings``
   * - R20
     - DC sweep at ss, 0 C, 1.35 V: the standard-Vt sampler PMOS leave a dead band of 0.62 to
       0.85 V, and at that corner the sampled RBLREF node lags the line (0.97 against 0.82 V).
       The lag follows the PMOS threshold, about 25 mV sigma (hand estimate).
     - moderate
     - No change. In the clean-clone CI run of d689dc1 (extracted leaf cells) the 100 samples at
       ss_cold, 1.35 V, in which the sampler devices take their mismatch, gave mean margins of
       597 and 436 mV with a sigma over mean of 0.052 and 0.051, and a least RBLREF headroom of
       130 mV.
     - ``sense`` rows at ss_cold and ff_hot; row ``rblref_headroom``
   * - R21
     - Run at ss_cold, 1.35 V: ``done`` falls 1.14 ns before the next clock of the 12 ns cycle,
       against 2.9 ns in the first landing, because of the four inverters after the trip and the
       recharge of the dummy sampler on RBLREP. A late ``done`` loses the access.
     - moderate
     - At first no change, since every access of the pattern and access benches runs back to
       back on the bench cycle, so a lost access fails their bit counts. The CI run then lost
       every second access at tt and 1.2 V (stretch row ``checkerboard_1v2``), and RBLREP now
       has two precharge devices. No row holds the margin itself.
     - ``pattern_lv`` and ``access_lv`` at every corner; stretch row ``checkerboard_1v2``;
       ``make crossings``
   * - R22
     - Reviewer's runs at ss_cold, 1.62 V with extracted leaf cells: the sense slice held ``rd``
       high from the start and read a word of mixed data, so it never saw R17 nor the all-0
       word, and its RBLREF fell 0.50 of RBL0 at ``sae`` against 0.46 in the macro.
     - moderate
     - The slice's other fourteen cells on RWL0 store 0, the heaviest word, and ``rd`` rises
       with ``act``. Its word-line lead is compared with the macro's all-0 read at four corners
       in the README. The ratio of 0.46 was read on the bitlines at the ``sae`` crossing, where
       the sampler switching kicks both lines. At ss_cold, 1.62 V, 0.3 ns after ``sae``, the
       slice and the macro's all-0 read agree within 16 mV on RBL0, 3 mV on RBLREF and 4 mV on
       the amp's sampled nodes (extracted leaf cells).
     - the slice against the macro in the README
   * - R23
     - Routed control, OpenSTA at ss_n40C with a 5 % derate (``logic_flow``): 2.57 ns from CLK
       to the outputs at 1.60 V and 5.17 ns at 1.35 V, against the 1.0 ns and 2.0 ns that every
       transistor bench allows (R9), and 2.44 ns and 5.25 ns from ``done`` to ``act`` falling,
       against 0.15 ns. The kit's dfrtp_1 alone takes about 1.02 ns and 2.10 ns there.
     - serious
     - No fix in this landing. Three attempts at the clock-to-output are recorded in the design
       failures, and the row stays open. The consequences for the cycle are R25.
     - row ``logic_setup_slow`` (open in ``signoff/pending``); rows ``logic_act_lag_slow`` and
       ``logic_act_lag_fast``
   * - R24
     - Logic bench, tt: a reset 0.5 ns into a low-voltage read was overtaken by the read's own
       pending rise of ``act`` in the model and in the benches' control harness, both of which
       delayed outputs on transport delays chosen by the new ``lv``. The read ran to the end and
       ``done`` then held ``act`` clear through the next edges.
     - moderate
     - Each output change cancels any change still in flight, and ``done`` wakes the output
       process, in the model and in the harness.
     - row ``logic_bench`` (six resets in the middle of reads and writes in both modes)

The change tried for R23 (``done`` clearing ``act`` through a gate after its flop) and the
output scheduling of R24 were read by a reviewer who had no part in them, with the
specification and the changed plan. Their cases follow. The reviewer's runs used the macro's
access decks with the extracted leaf cells and a copy of the harness carrying the routed delays,
OpenSTA on the routed control, and the kit's cell netlists for the path of ``act``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - Run at ss_cold, 1.35 V, 12 ns cycle, harness carrying the routed delays of the gate
       variant (2.88 and 5.76 ns to the outputs, 1.27 and 2.70 ns to clear ``act``): ``done`` falls
       4.0 ns after the second clock edge, while the routed flop of ``act`` can leave its clear
       at most 0.67 ns after the edge, so the second read never starts and Q keeps the old word.
       tAC is 12.18 ns. In fast mode at ss_cold, 1.62 V, ``done`` falls 0.05 ns before the next
       edge (tAC 5.67 ns), with no margin.
     - serious
     - No fix in this landing. The datasheet gives the low-voltage cycle at ss with the routed
       control as at least about 16 ns and the fast one as without margin, both estimates. The
       flow's recovery check takes ``done`` falling 1.0 ns ahead of the edge, which the routed
       delays break.
     - row ``logic_setup_slow`` (open); not covered by a run of the macro with the routed delays
   * - R26
     - Cell netlists at ss, 1.35 V, 0 C: with the gate, RST_N low for 1.0 ns just after a clock
       edge raises ``act`` again 3.7 ns after the reset ends, because the gate's other input
       returns before the cleared flop output has run down the lag buffers. Any reset shorter
       than about 1.4 ns (ss, 1.60 V) or 3.1 ns (ss, 1.35 V) does it.
     - moderate
     - The gate is taken out; ``done`` clears ``act`` through the flop's clear alone, as before.
     - ``logic_bench`` (RTL only; the glitch lives in the routed buffers and no gate-level run
       covers it)
   * - R27
     - STA and hand calculation at ss, 1.35 V: a reset 0.5 ns into a low-voltage write still lets
       the routed control raise ``act`` 5.3 ns after the edge, and ``rd``, ``wr``, ``ra`` and
       ``wd`` stay live until about 8.4 ns, so the word line runs about 1 ns while ``wd`` resets.
       The model and the harness cancel the whole access, so the logic bench's expectation of
       the old word holds only for them.
     - moderate
     - No change to the design. The datasheet says that a reset within one cycle of an access
       edge leaves the addressed word undefined.
     - none; a bench with per-path delays is not built
   * - R28
     - Icarus run of the harness: with ``done`` still high at a clock edge, the new ``rd``,
       ``wr`` and ``ra`` reach the macro 0.15 ns after CLK instead of 1.0 or 2.0 ns, and a clock
       edge while the clear of ``act`` is in flight restarts it.
     - minor
     - No change. Neither occurs in a bench that meets its cycle, and the pattern and access
       benches fail their bit counts when ``done`` is high at an edge. Two hundred random
       accesses gave the same outputs under the old and the new harness in the reviewer's run.
     - ``pattern_fast``, ``pattern_lv``, ``access_fast`` and ``access_lv`` (bit counts)

The review of the second landing found that the benches' control was faster than the kit's
cells (R29), and a review of the amended plan found the hazard of latches that open while
``CLK`` is low (P1). The control without its lag chain, the lag line in the decoder, the
per-path harness and the cycles from the measured loop were then read by a reviewer who had no
part in them, with the specification and the changed plan (cases P6 to P8). That reviewer ran
decoder and whole-macro decks of its own on the schematic leaf cells. The figures in the fixes
come from ``signoff sim`` runs with the extracted leaf cells, unless a run says otherwise. The
fix for R29 also closes R23 and R25: in the clean-clone CI run of 3ead45e the routed control
meets ``logic_setup_slow`` with 0.0058 ns, and ``done`` falls at least 0.92 ns before the next
edge in fast-mode accesses and 2.11 ns in low-voltage ones at every corner. The reset of R27 is still not run on
the macro, although the harness now carries each path's delay.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - ``access_fast`` at ss_cold, 1.62 V, 8 ns cycle, with a copy of the harness carrying the
       routed control's delays: ``done`` fell at 18.84 ns, after the next edge at 18.15 ns, so
       the second read never started. The low-voltage loop was 18.4 ns against the 12 ns cycle.
       The benches gave the control 1.0 ns, 2.0 ns and 0.15 ns, the lag chain that held ``act``
       behind the requests sat on both its set and its clear, the model dropped ``done`` with
       ``act``, and the flow's recovery check took ``done`` falling 1.0 ns ahead of the edge.
     - fatal
     - The flow inserts no lag chain. The decoder opens ``row_en`` only after ``act`` has run
       down a lag line of four loaded inverters, and ``act`` falling closes it at once. The
       harness, the slice's stand-in and the model carry each path's routed delay from one file
       (``rtl/control_timing.svh``). The cycles are 9.7 ns and 19.0 ns, from loops of 8.79 ns
       and 16.89 ns at ss_cold in the pattern benches. The flow constrains the outputs with the same figures and checks
       recovery with ``done`` falling as late as the benches show it. The model drops ``done``
       ``t_done_fall`` after ``act``.
     - rows ``logic_setup_slow``, ``done_before_clock_fast`` and ``done_before_clock_lv`` (every
       corner), ``logic_done_recovery_slow`` and ``logic_done_recovery_fast``; ``access_fast``,
       ``access_lv``, ``model_fast`` and ``model_lv``
   * - P1
     - Latches transparent while ``CLK`` is low, with a cycle 10 % above the loop, pass the
       next address while ``WWL`` is still up, and word 0 takes word 15's data. A lead of ``act``
       over ``rd`` also adds to RRWL's lead on the first read after a write.
     - serious, if chosen
     - Not chosen. The registers stay edge-triggered and the lag lives in the decoder. The lead
       bench makes ``act`` lead the requests by 1.5 times the routed lead and writes and reads
       distant words. The same bench with the decoder of 56756cd read a replica skew of 746 ps
       at ss_cold, 1.35 V.
     - rows ``lead_wordline_peak_*``, ``lead_replica_skew_*`` and ``lead_bits_*`` at ss_cold and
       ff_hot; ``logic_act_lead_slow`` and ``logic_act_lead_fast`` hold the routed lead at two
       thirds of the bench's
   * - P6
     - Hand calculation: the new cycles make ``pattern_fast`` 623 ns and ``pattern_lv`` 1119 ns
       of simulated time, about 20 minutes for ``pattern_lv`` at ss_cold against the 12-minute
       cap, and about 350 CPU-minutes in all against 200.
     - serious
     - No fix within the rows. The cycles follow the loop, and ``pattern_lv`` must read its 512
       bits in one run. The pattern time-outs are raised, and the budget stays open.
     - the README's run-time table; key ``ci_cpu_budget`` of ``signoff/pending``
   * - P7
     - Hand calculation: the harness clears ``act`` in zero time inside Icarus, so
       ``done_before_clock_*`` at 0 may accept a ``done`` that the routed flop, with its clear
       path and recovery time, does not see in time.
     - moderate
     - The flow prints how long before ``CLK`` at the pins ``done`` must fall for the flop of
       ``act`` to recover. The clock tree's insertion delay is longer than the clear path and
       recovery, so the figure is negative: -0.48 ns at ss_n40C_1v60, -0.98 ns at ss_n40C_1v35,
       -0.15 ns at ff_n40C_1v95 and -0.23 ns at ff_n40C_1v56 (``logic_flow`` in the
       clean-clone CI run of 3ead45e). ``done`` falling by the edge is therefore enough.
     - rows ``logic_done_recovery_slow`` and ``logic_done_recovery_fast`` (at most 0) with
       ``done_before_clock_*``
   * - P8
     - The ordinary benches give every corner the slow libraries' delays, so ``act`` leads by
       0.27 ns (fast) and 0.58 ns (low-voltage) there, more than the lead bench forced at ff_hot
       (0.21 ns and 0.32 ns).
     - minor
     - The lead bench takes the larger of the two leads.
     - rows ``lead_*`` at ff_hot

Checked and found sound in the same reading, on the reviewer's decks with schematic leaf cells:
at ss_cold, 1.35 V and a lead of 1.37 ns the address settles 0.40 to 0.57 ns before ``row_en``
rises, ``WR`` falls 0.43 ns and ``rden`` rises 0.36 ns before the predecoded lines, and no
unselected word line passes 0.44 % of VDD. At the end of a write at ff_hot the replica row gate
stays shut with 190 ps to spare, and at the end of a read ``row_en`` closes at ``sae``, long
before TRIP falls. ``done`` falls 2.02 ns before the next edge at tt and 1.2 V in low-voltage
mode, 4.21 ns at sf_cold and 1.35 V, and 3.56 ns at ff_hot in fast mode. The reviewer's decks
read a replica skew of -42 and -48 ps at ss_cold, 1.35 V (the read word line ahead), against
12 to 30 ps in the project's runs with extracted leaf cells, and its harness drives the 150 fF
``WR`` net through a buf_2 that the routed figure already includes, which errs on the safe
side.

Cases R35 to R40 come from a review of the landing of 36bed13, each checked against its run
folder, netlist or flow log. The fixes landed in commit 855270e.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R35
     - The harness figures were the last routed delays rounded up by at most 10 ps. Moving only
       ``DONE_FALL_FAST`` from 8.80 to 8.90 ns gave CLK to ``act`` of 1.8754 ns against 1.86 ns
       (ss_n40C_1v60) and 3.8693 against 3.83 ns (ss_n40C_1v35), and the clear of ``act`` grew
       past its figure with no row to see it.
     - serious
     - Every slow-library figure now stands at least 50 ps or 3 % above the routed delay,
       whichever is larger, over the worst of the flow runs made on the way. The flow repairs
       against the figures less the margin, and ``act``'s flop and port buffer are fixed once
       placed. The cycles were set again at 1.1 times the new loop (9.91 and 19.03 ns).
     - rows ``logic_act_within_harness_slow``, ``logic_request_within_harness_slow`` and
       ``logic_clear_within_harness_slow`` (harness figure less routed delay, at least 0),
       ``logic_setup_slow``, and the check in ``flow/sta.tcl`` that the routed ``act`` path
       runs through the fixed cells
   * - R36
     - The harness applied the slow libraries' delays at ff_hot too, so the race of R4 and the
       narrowest write pulse were never simulated with a fast control.
     - medium
     - The harness takes the delays of the library that matches the corner's process: the fast
       libraries (ff_n40C_1v95 and ff_n40C_1v56, rounded down) at ff, the slow ones elsewhere.
       The whole-macro benches write their own decks so that they can pick it, and the sense
       slice and the model's block runs take the same figures.
     - ``pattern_*``, ``access_*`` and ``lead_*`` at ff_hot (each prints ``fast_library``)
   * - R37
     - ``access_time`` timed the last Q bit that moved, so a bit that never read dropped out.
     - medium
     - The access figure fails unless every Q bit ends each timed read at its expected value.
     - ``tests/test_readout.py`` (one stuck bit, known answer, garbled input)
   * - R38
     - A clone under a folder with capitals failed 14 tests, because ngspice lowercases the
       d_cosim ``sim_args`` path.
     - serious for users
     - Every deck the project writes names the control by a lowercase link in its run folder.
       A control that does not load fails the run.
     - ``test_harness_runs_under_capitals``; the clean-clone CI of 855270e ran from a folder named
       ``CI-Check``
   * - R39
     - CI pinned to two cores took 124.2 minutes (242.7 CPU minutes), past CI's 120.
     - fatal for landing
     - Not fixed. Huge pages for ngspice and the early end of the sense read keep every figure
       and are taken, but the clean-clone CI of e4a88f7 pinned to two cores still took
       133.5 minutes (260.8 CPU minutes). The other levers tried moved figures and are in the
       design failures, three recorded attempts in all.
     - ``ci_cpu_budget`` in ``signoff/pending``, with that run's figure
   * - R40
     - The crossings were not run again after the decoder and control changed.
     - low
     - ``make crossings`` was run again on commit 5cda36e with the short write-and-read lead
       benches added at ss_cold and ff_hot, 1.62 V and 1.35 V: 0 misses, every lead bench
       reading 80 of 80 bits.
     - ``doc/crossings.rst``

Cases R30 to R33 and P5 come from a review of the landing of 56756cd. Their work has begun: the
drawn core has its shields, and the rest stands open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R30
     - The reference is centred in current, not in rate, so RBLREF falls at 0.44 of a
       conducting bitline's rate and the read-1 margin trails the read-0 one.
     - serious
     - Not fixed. The sense bench of the clean-clone CI of e4a88f7 (schematic, extracted leaf
       cells) gives a read-1 over read-0 differential of 0.70 at
       ss_cold, 1.35 V and 0.85 to 0.92 elsewhere.
     - ``reference_rate_centring`` in ``signoff/pending``
   * - R31
     - Facing read bitlines couple by 7.24 fF and RBL15 to RBLREF by 7.67 fF in the extracted
       core, and the benches put all of it to ground with edge capacitors that disagree with
       the extraction.
     - serious
     - Part fixed. VSS shields between facing read bitlines and supply lines on both sides of
       RBLREF and RBLREP cut the couplings to 1.30, 1.62 and 1.03 fF (RRWL to RBLREP) with the
       pitch unchanged. The benches still carry the old edge estimates, because the generator
       of the edge wiring stops on negative remainders.
     - ``signoff/core.toml`` (DRC, LVS); ``core_edge_wiring`` in ``signoff/pending``
   * - R32
     - The model's 1 % agreement is on access time only and says little about the bitline
       equations.
     - moderate
     - Not fixed.
     - none yet
   * - R33
     - ``lv_bit_failure`` extrapolates from twelve samples whose sigma is known only within 0.71
       to 1.70 times at 95 %.
     - moderate
     - Not fixed.
     - none yet
   * - P5
     - One fixed scale on the reference has a window of under 2 % for both modes, because
       RBLREF's capacitance over an RBL's moves from 1.06 at 1.8 V to 1.15 at 1.4 V.
     - serious for the new row
     - Not fixed. Taking RBLREF's drop as the read-1 differential over the sum of both, the
       mean differentials of the e4a88f7 CI (schematic) put it at 0.41 (ss_cold) and 0.46 (ff_hot) of a read-0
       bitline's drop at 1.35 V, so a low-voltage reference between 1.12 and 1.16 times faster
       would bring both low-voltage corners within 0.85 to 1.15.
     - ``reference_rate_centring`` in ``signoff/pending``
