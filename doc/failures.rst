Design failures
===============

Each entry gives what failed, its cause and the fix. Figures up to the entry on CI time-outs
are from the schematic. From the entry on the replica word line on, the leaf cells (bit cell,
reference and replica cells) are extracted from the drawn layout and everything above them is the
SPICE netlist, and each figure says so. Where no bench is named, a figure comes from a one-off
deck around the block concerned, run while that block was designed and not kept.

Control harness outputs stuck low
---------------------------------

In the first run of the control harness every output stayed low. d_cosim gives the first node
of an instance to the leftmost bit of a vector, so with ``[25:0]`` the clock landed on bit 25 and
the reset on bit 24. Both vectors of ``ctrl_cosim`` are now declared ascending (``[0:25]``,
``[0:23]``), and the harness test drives distinct address and data words, so a reversal fails it.

Write margin spread at fs_hot
-----------------------------

With 0.42/0.15 pass gates the write margin at fs_hot and 1.35 V had a mean excess of 146 mV over
100 mV but a sigma over mean of 0.35 (100 samples, schematic), so mean less 4 sigma missed. The
minimum-width pass gate has the largest threshold spread of the cell and is weak against the
pull-up at fs. The pass gates are now 0.64/0.15, as wide as the pull-down. The 8T cell never reads
through them and every write covers a whole row, so hold is unchanged. A 20-sample run at fs_hot
then gave a sigma over mean of 0.14.

Write sweep limited by the time step
------------------------------------

The first word-line ramp of the write bench moved about 18 mV per time step, and the flip fell
inside one step. A DC sweep was too slow (about 1 s a sample) and could not carry the written
state to the second node. The bench now uses one slow transient with both ramps and a time step
capped at 2 mV of word-line change.

ngspice exits 0 after a failed control command
----------------------------------------------

An ``alter`` on an unknown source printed an error and the run went on, which would repeat the
first sweep without notice. The hold and write benches now fail on any line that starts with
``Error``.

Tail kickback on the sampled gates
----------------------------------

When the sense amp's tail turned on, the input pair drew its channel charge from the isolated
sampled gates. SP and SN fell to about a threshold, and a read of 0 never resolved at ss_cold or
ff_hot (sense slice, schematic). Each sampled node now carries a 4 fF low-Vt MOS capacitor, and the
dummy sampling load carries fifteen of them.

Clock switches above the input pair
-----------------------------------

Switches between the input pair and the latch, tried against the same kickback, left the pair in
triode at a high common mode. The offset sigma grew from 20 mV at 0.9 V to 114 mV at 1.25 V, so the
arrangement was dropped in favour of the sampling capacitors.

Sampler dead band at 1.35 V
---------------------------

At 1.35 V, ss and 0 C both halves of a standard-Vt transmission gate are off from about 0.5 V to
0.8 V (8.6 MOhm at 0.7 V). The read-0 sampled node stalled at a level set by mismatch, and the
read-0 margin had a sigma over mean of 0.46. The samplers are now low-Vt devices (PMOS at L
0.35 um), which brings it to 0.08 to 0.17.

Output latch memory
-------------------

A NAND latch loaded the amp outputs unequally depending on the stored bit, a systematic offset of
5 to 22 mV toward the previous bit. The amp outputs now drive equal inverters into a NOR latch, and
the offset from the latch is about 0.25 mV.

Slow latch and undecided input pair at 1.35 V
---------------------------------------------

With standard-Vt latch devices a 1 mV input took 1.5 to 2.3 ns to resolve at ss and 1.35 V, and a
standard-Vt input pair stayed undecided at a common mode of 0.8 V. The latch and the input pair are
now low-Vt. The latch resolves in 0.5 to 0.75 ns, and the pair decides from 0.8 V to 1.4 V.

done ahead of sae
-----------------

The first ``done`` branch fired about 0.1 ns before ``sae``, so ``act`` could fall before the amps
had sampled. The branch now has five light stages at L 0.20 um, and ``done`` trails ``sae`` by 18
to 202 ps at the corners tried.

Swing window
------------

The read-bitline swing at ``sae`` was 0.94 to 1.15 V at ss_cold and 0.78 to 0.86 V at ff_hot
(1.35 V, sense slice, 100 samples) against the plan's 0.2 to 0.5 V. The read stack drew 116 uA at
ss_cold and 162 uA at ff_hot instead of the planned 30 to 80 uA, and the trip and ``sae`` buffer
take about 1.3 ns at ss_cold. The read stacks of the bitcell, reference and replica cells are now
at L 0.45 um. A 10-sample run of the sense slice then gave 0.85 to 0.89 V at ss_cold and 0.56 to
0.64 V at ff_hot, still above the plan's window. RBLREF keeps at least 330 mV of headroom above
the input pair's threshold plus 200 mV in those runs, so the amps do not starve, and every margin
row is met. This stays open as a plan figure; no row of the specification sets it.

Energy bench read a still Q
---------------------------

The first energy bench measured a second read of the all-zero word, during which no Q output
moves. The worst read is the all-zero word after an all-one read, where all sixteen Q outputs
switch into 10 fF. The bench now measures that read, which added 0.66 pJ at tt.

Read energy over 8 pJ
---------------------

Every figure here is from the ``energy`` bench at tt, 1.8 V, 27 C, on the schematic.

- With the column's sampling capacitors and dummy sampling loads the first integrated macro read
  8.90 pJ (still-Q read). The read bitlines swung fully, because the word line stayed on until
  ``act`` fell.
- Attempt 1: the row predecoders close at ``sae``, so a read word line falls soon after the amps
  have sampled: 8.06 pJ (still-Q read).
- Attempt 2: six replica cells in fast mode instead of four, so ``sae`` fires earlier at 1.8 V:
  7.91 pJ (still-Q read), 8.58 pJ once the bench read the worst case.
- Attempt 3: read row gates closed at ``sae`` as well, and the precharge devices and their driver
  halved: 8.78 pJ. A breakdown by supply (VDDA 1.84 pC, columns 1.31 pC, timing 1.08 pC, decoder
  0.64 pC) showed the bitlines still swinging fully, because once the samplers open, a line sheds
  its sampling load and the cell discharges the rest within 0.3 ns. The extra row gating cost more
  in the decoder than it saved and was taken out.
- Attempt 4: read stacks at L 0.45 um, which halves the read current: 8.16 pJ.
- Attempt 5: the last two stages of the ``sae`` buffer cut by a third, and the replica line's dummy
  amp and sampler held on instead of switching with ``sae``: 7.93 pJ. The row is met, with less
  than 1 % to spare. About 2 pJ goes into the sampling gates on ``sae`` and its complement, which
  the load matching of the reference scheme needs.

Lost clock in the low-voltage access bench
------------------------------------------

The ``access_lv`` bench compares the replica in both modes at 1.35 V. Its fast-mode reads first
ran on the fast-mode cycle of 8 ns, and at ss_cold the replica line had not been precharged again
when the next clock came. ``done`` was still high, so it held ``act`` clear and the access was
lost. Fast mode is specified from 1.62 V only, so the bench now keeps the low-voltage cycle of
12 ns for every access at 1.35 V. The rule that ``done`` must fall before the next clock edge
stays, and the flow's recovery check of ``act`` against ``done`` will time it.

Time reversal in the cosimulated control
----------------------------------------

The first ``access_fast`` run at tt stopped with "time reversal in Icarus Shim VPI" about 2.8 ns
after each clock edge, where ``done`` clears ``act``. The control's own 0.15 ns delay made Icarus
produce an output inside an analog step, d_cosim cut the step back to that time, and a step
rejected after it reached behind the Icarus time. The d_cosim delay is now 100 ps, no shorter than
the benches' largest time step, and the wrapper's delays are the allowances less that 100 ps, so
the outputs still move 1.0 ns, 2.0 ns and 0.15 ns after their causes.

Energy and leakage figures not measured
---------------------------------------

The first ``energy`` and ``leakage`` decks computed their figures in the control section from
``.meas`` results and from ``{vdd}`` and window parameters, none of which that section can see, so
the runs gave no value. The measures now run as control-section ``meas`` commands, the supply is
measured from ``v(vdd)``, and the stimulus writer passes the windows as ``.csparam`` values.

Word-line peak counted the written rows
---------------------------------------

The first ``pattern_lv`` run at tt read a word-line peak of 102.6 % although every bit was right.
The readout treated each pair of points of the supply waveform as a ramp, so the whole fast-mode
phase, where selected write word lines are high, was judged as a supply ramp. Only segments where
the supply changes are now ramp windows, and a test with a word line left high before and inside
a ramp covers it. The same run then read 0.39 %.

Reference-cell fault not caught at tt
-------------------------------------

After the read stacks went to L 0.45 um, the planted full-width reference cell no longer failed
the nominal read-0 margin at tt (89 mV in the clean-clone CI run of commit 3256068, sense slice), so the
fault check failed. At ss_cold, 1.35 V the same fault drives RBLREF below the input pair's
threshold and the read of 0 fails (-1000 mV). The nominal row ``sense_nominal_d0`` now runs at
ss_cold, where the unfaulted margin is 428 mV.

CI rejected an open verdict
---------------------------

The make target that runs signoff accepted only a last line of exactly ``SIGNOFF PASS`` or
``SIGNOFF OPEN``, but signoff follows the verdict with a summary on the same line, so a run with
every miss listed still failed CI. The check now accepts the verdict word followed by a space or
the end of the line.

Whole-macro runs timed out in CI
--------------------------------

The CI run of commit 3fc4bf6 ended in ``SIGNOFF FAIL`` on the spec group after 45 minutes,
where the same commit had given ``SIGNOFF OPEN`` in 15 minutes on the machine it was built on.
The part of the CI log that is kept shows only the verdict and the pending list. On the machine
of the next session a run of ``pattern_fast`` at ss_cold did not finish within its 15-minute
time-out, and ``access_lv`` at ss_cold and ``leakage`` at tt did not finish within 5 minutes,
although the run-time table had them at about 4 minutes and 1 minute. The small sense, hold and
write decks ran as fast as before, so only the whole-macro runs were slower, at about 12 ms a
matrix load. They also took more steps than needed. Any XSPICE device in a deck makes ngspice
cut trtol from 7 to 1, and the access and energy decks held the largest step at 20 ps.

- The pattern and leakage decks set ``xtrtol=7``. At ss_cold ``pattern_fast`` then took
  11 minutes and gave 512 bits, a word-line peak of 0.68 % and no Q change in writes, and
  ``leakage`` at tt gave 3.058 nA a bit against 3.060 nA.
- The pattern decks also bypass devices whose terminals have not moved (``bypass=1``). At tt
  ``pattern_fast`` then took 9.9 minutes against 12.8 and gave the same 512 bits and a
  word-line peak of 0.785 % against 0.786 %. The same option cut the matrix load time of the
  energy deck by 27 % and moved its figure by 0.05 %, but the access and energy decks do without
  it, because their runs are short and their figures are timing and charge. In the CI check of
  commit 63ce4d2 it moved the idle current of ``leakage`` from 3.058 to 2.730 nA a bit, so the
  leakage deck does without it too.
- The access and energy decks keep trtol at 1, and their largest step is now 100 ps, as in the
  other decks. At tt ``access_fast`` went from 2.907 ns to 2.922 ns, ``energy`` from 7.927 pJ
  to 7.931 pJ, and ``access_lv`` at ss_cold from 6.437 ns to 6.479 ns. With trtol at 7 the
  access time moved by 70 ps and the read energy by 0.5 %, so those decks do not take it.
- A largest step of 150 ps, with the d_cosim delay raised to match and the wrapper's clear delay
  set to zero, saved 4 % on ``pattern_fast`` at tt (12.2 against 12.8 minutes) and was not kept.
  The matrix load of every step, not the step count in idle time, sets the run time.
- The time-outs are now 30 minutes for the pattern runs, 15 for the access and leakage runs and
  10 for the energy run. In the clean-clone CI check of commit 8838dfc, before device bypass and
  with eight runs at a time on eight cores, the longest took 18, 4, 6 and 2.4 minutes. With
  bypass in the pattern decks (commit 63ce4d2) the longest pattern run took 15 minutes.

Replica word line ahead of the read word line
---------------------------------------------

On the schematic at ss_cold, 1.62 V, with no mismatch, ``access_fast`` with the word lines,
``sae`` and the bitlines saved showed the replica word line crossing half supply 1.88 to 1.90 ns
after CLK and the selected read word line 2.27 to 2.30 ns after it. The replica led by 370 to
400 ps, ``sae`` fired only 0.34 to 0.36 ns after the read word line, and the differential at
``sae`` was 169 to 176 mV reading 0 and 118 to 127 mV reading 1. In low-voltage mode at 1.35 V
the lead was 700 to 750 ps. The NOR2 that closes the row predecoders at ``sae`` had been added to
the read row path alone. The sense slice drove its two word lines through equal stand-in stages, so
its rows were judged on timing the macro did not have.

The replica row is now a copy of the read row path: two predecoders on ``row_en``, each with the
seven other row gates of a predecoded line as dummy loads, a NAND3 row gate whose third input
comes from a copy of the read-enable NOR2, and the same word-line driver. The sense slice drives
its word lines through the decoder netlist itself. Project rows ``replica_skew_fast`` and
``replica_skew_lv`` hold the skew between the selected read word line and RRWL to 50 ps in the
access benches. The steps that followed are in the next entries.

Read word-line load depends on the word
---------------------------------------

A read-stack access gate over a conducting driver has its channel tied to ground and loads the
word line with about 2.5 fF, against about 0.7 fF over an off driver (hand estimate). After the
copy, at ss_cold with extracted leaf cells, the all-0 word's read word line crossed half supply
32 ps after the all-1 word's at 1.62 V and 34 ps after it at 1.35 V (``access_fast`` and
``access_lv``). One replica line can only sit between the two words, so its dummy gates are set
to put it there, and the skew rows take the larger of the two reads.

One replica word line, light in low-voltage mode
------------------------------------------------

Two replica word lines, one for the cells used in both modes and one gated off in low-voltage
mode, cost about 0.2 pJ a read in their second driver and predecoder copy. One line now reaches
ten replica cells, and the drivers of eight of them take REPEN (not ``lv``). The read energy went
from 7.63 to 7.20 pJ (tt, extracted leaf cells). With their drivers off, though, those eight
access gates lose most of their channel, and in low-voltage mode RRWL became lighter: the skew
at ss_cold, 1.35 V was 68 ps, over the 50 ps of ``replica_skew_lv`` (extracted leaf cells). Six
dummy gates with their channel on REPEN now load RRWL in low-voltage mode only, which brought the
skew to 37 ps at the same corner.

Read enable late after a write or reset
---------------------------------------

The review of the changed plan (R17) found that ``rden`` came from one NOR2 pulling about 62 fF
up through two series PMOS. On a read after reset or after a write, when ``rd`` rises with
``act``, ``rden`` crossed half supply after ``row_en`` at ss_cold, 1.35 V, and the read row
gates waited on it, while the replica row gate has its input high already. Two NOR2s in parallel
(and two in the replica copy) now drive ``rden``. In ``access_lv`` at ss_cold, with extra nodes
saved, ``rden`` crosses half supply 3.31 ns after CLK, against 3.53 ns for ``row_en`` and 4.20 ns
for the predecoded lines (extracted leaf cells). The same review found each replica predecoded line
one dummy row gate short (R18), which is added. With both, RRWL came out 16 to 40 ps late on
the two reads at ss_cold, 1.62 V, and four of the five dummy gates with their channel on VSS were
taken out. The final skews are in the README.

Reference below the centre
--------------------------

On the schematic at ss_cold, 1.62 V the read-1 differential at ``sae`` was about 30 % below the
read-0 differential (the figures in the first entry above). RBLREF carries about 8 fF more wire
than a read bitline (12 fF along the amps), and the reference pair of half-width devices
(W 0.42 um) drew 0.415 to 0.50 of a conducting cell's current over the corners (DC, schematic),
because the narrow devices have the higher threshold. The reference cell is now four full-width
devices in series, two on RWL and two on VDDA, which draw 0.50 to 0.52 of the cell current over
the corners (DC, schematic). On the extracted core, row ``reference_over_bit`` of
``signoff/core.toml`` reads 0.517 to 0.525. In the clean-clone CI run of commit d689dc1 (sense
slice, extracted leaf cells) the mean sense margins reading 0 and 1 are 263 and 246 mV at
ss_cold, 1.62 V and 208 and 183 mV at ff_hot, 1.62 V (30 samples each). In low-voltage mode
reading 1 still trails, at 597 against 436 mV at ss_cold, 1.35 V (100 samples), because the
fifteen cells storing 0 on a line read as 1 leak into it.

Read energy on the worst read
-----------------------------

The ``energy`` bench now reads word 8 (all ones) and then word 7 (all zeros), so every address
bit, every D pin and all sixteen Q outputs change into the measured read. The control loads
``wd`` only in writes, since a read has no use for it. Every figure below is from the ``energy``
bench at tt, 1.8 V, 27 C.

- Before any change the worst read took 8.25 pJ on the schematic. With the replica path copied it
  took 8.71 pJ, because the copied replica is slower and the bitlines swing further.
- Attempt 1: the read rows close at the trip through ``rden``, with ``sae`` and ``done`` held four
  inverters later. Ten replica cells conduct in fast mode instead of six. The closing NOR2's
  NMOS went from 0.42 to 1.26 um, the PMOS of the output latch from 2.0 to 1.0 um and those of the
  amp's cross-coupled pair from 1.68 to 1.0 um. 7.86 pJ on the schematic, and 8.04 pJ once the leaf cells were extracted.
- Attempt 2: the PMOS halves of the samplers in the amp and in the dummy sampling load are
  standard-Vt at L 0.15 um instead of low-Vt at L 0.35 um, which halves their gate charge on
  ``sae``: 7.63 pJ.
- Attempt 3: one replica word line with the drivers on REPEN, as above: 7.20 pJ. After the
  low-voltage dummy gates, the second read-enable NOR2 and the dummy gates taken out of RRWL, the
  read takes 7.18 pJ, and 7.20 pJ with the second RBLREP precharge device of a later entry
  (extracted leaf cells).

Operating point of the sense slice
----------------------------------

With the decoder in the sense slice a sample took 34 s on its own, 24 s of it in the first
transient, and most of that in the operating point: the default sparse solver failed the
direct Newton solution and went through dynamic and then true gmin stepping, about 400
iterations. With KLU the operating point converges in about 50 iterations and the sample takes
13 s. On sample 12 at ss_cold, 1.62 V (extracted leaf cells) the margins moved from 235.47 and
278.33 mV to 235.33 and 278.45 mV.

CI over its CPU budget
----------------------

The clean-clone CI run of commit 06ad889 cost 284 CPU minutes, against 180 for a two-core machine
to finish within CI's 120 minutes. Each whole-macro run costs about 4.4 Newton iterations a time
point at 10 to 20 ms an iteration, so the gains come from fewer time points, fewer iterations and
less simulated time that no figure reads. Each change below was measured at one corner only,
with the other runs of the same session alongside, so the run times are wall times of
single-thread runs on a loaded machine. Every figure is from extracted leaf cells.

- Pattern decks, relative tolerance 3e-3 in place of 1e-3: ``pattern_fast`` at tt took 458 s
  against 562 s, with 6,650 time points against 7,730. It gave 512 bits and no Q change in writes
  both ways, and a word-line peak of 0.552 % against 0.610 %.
- Access decks, the two words set by ``.ic`` instead of written, and Q preloaded so that every
  read is timed, which halves the reads: at ss_cold, 1.62 V ``access_fast`` gave 4.032 ns and a
  skew of 17.8 ps against 4.001 ns and 12.9 ps with the two writes first. The run took 108 s
  against 106 s for writes and two reads, so the saving is in the reads dropped, not in the
  writes.
- Energy deck, the two words set by ``.ic``: 7.178 pJ against 7.155 pJ with the writes, 120 s
  against 122 s.
- Leakage deck, a checkerboard set by ``.ic`` with one write and 100 ns of idle (the last 50 ns
  measured) in place of sixteen writes and 200 ns (the last 100 ns measured): 2.988 nA a bit
  against 3.041 nA at tt, 85 C, 1.35 V, 155 s against 314 s.
- Sense slice, KLU (entry above): 13 s a sample against 34 s.
- A whole-macro run with the extracted leaf cells holds 2.93 GB (``pattern_fast`` at tt), so
  eight at a time would exceed the 23 GB of this machine. ``make signoff`` now runs as many at
  a time as there are cores, but no more than one for each 3.4 GB of memory (seven here).

With all of these, the clean-clone CI run of commit d689dc1 cost 233 CPU minutes (sum of the
wall times in the run folders, seven single-thread runs at a time): the pattern runs 114, the
sense samples 67, the hold and write samples 28, the access runs 19 and the rest 6. The longest
run took 704 s, within the 12 minutes allowed to one run. Against the run of 06ad889 the pattern
runs went from 156 to 114 minutes and the access runs from 38 to 19, while the sense rows gained
sixty fast-mode samples and every sense sample now carries the decoder, and the hold and write
samples the extracted bit cell (1.1 s a sample against 0.7 s). The budget of 180 CPU minutes is
missed and stands in ``signoff/pending``. A second clean-clone run, of commit 8d03cf7 with the
same netlists, cost 216 CPU minutes, but its ``pattern_lv`` run at ss_cold took 730 s, over the
12 minutes allowed to one run. What is left would have to come from the pattern runs themselves,
whose cost is the matrix load of about 3,800 devices at every Newton iteration.

Reference-cell fault lost with the extraction
---------------------------------------------

Once the leaf cells came from the layout, the planted reference-cell fault, a patch to the
reference cell's schematic, no longer reached any bench: the sense slice simulated the extracted
reference cell, and ``sense_nominal_d0`` at ss_cold, 1.35 V read 595.58 mV with the patch
applied (sense slice, extracted leaf cells). A slip in the drawn reference cell is now the layout
fault of ``signoff/core.toml``, which fails its LVS. The circuit fault of
``signoff/tickselect.toml`` is a patch to ``spice/column.sp`` that swaps the sense amp's inputs;
with it the same row reads -1000 mV, the figure of a read that latches the wrong bit.

Lost accesses at 1.2 V
----------------------

The clean-clone CI run of commit 49a0bae read 256 of 512 bits in the stretch row
``checkerboard_1v2`` (``pattern_lv`` at tt with the low-voltage phase at 1.2 V, extracted leaf
cells), where the first landing read all 512. Every second access had no word-line pulse: ``done``
was still high at the next clock edge and held ``act`` clear, the case the review raised as R21.
The four inverters between the trip and ``done`` and the heavier replica bitline had moved the
fall of ``done`` late, and at 1.2 V the one precharge device restored RBLREP too slowly. RBLREP now
has two precharge devices, which are off while it discharges, so the replica timing is unchanged.
``pattern_lv`` at tt and 1.2 V then read 512 bits, and at ss_cold and 1.35 V 512 bits. The read
energy went from 7.18 to 7.20 pJ. A run at ss_cold with the low-voltage phase at 1.2 V, which no
row asks for, read 248 bits.

Model short of the transistors in low-voltage mode
--------------------------------------------------

The first cut of the real-number model read words 5 and 10 at tt in 2.897 ns (fast mode, 1.8 V)
and 5.893 ns (low-voltage mode, 1.4 V), against 3.047 ns and 6.543 ns on the whole macro with
extracted leaf cells (a ``model`` bench run outside CI), errors of 4.9 % and 9.9 %. Timing the
same runs stage by stage showed three causes.

- The model took ``sae`` from the moment RBLREP crossed the trip inverter's DC switching level,
  but TRIP reaches half supply 0.13 ns (fast) and 0.58 ns (low-voltage) later on the slow replica
  edge.
- The cells started to conduct as a step at the word line's half-supply point, while the word
  line takes 0.26 to 0.40 ns to rise, so RBLREP reached the trip level 23 ps (fast) and 120 ps
  (low-voltage) early.
- One sae-to-Q delay served every bit, while a Q falling to 0 takes 0.45 to 0.98 ns and one
  rising to 1 only 0.30 to 0.48 ns.

The model now adds the trip inverter's delay, drives the cells through a straight word-line edge
with the current scaled by a DC sweep of the word-line voltage, and moves each Q bit on the delay
of its own value. On the block parameters of a ``march`` run at tt the model read 3.077 ns and
6.563 ns against the same transistor figures, 1.0 % and 0.3 % (model against schematic with
extracted leaf cells).

Model access overtaken by its own reset
---------------------------------------

The logic bench reset the control 0.5 ns into a low-voltage read. The model scheduled the
outputs' fall on the fast delay (1.14 ns), because the reset had cleared ``lv``, ahead of the
rise still pending on the low-voltage delay (2.22 ns), so ``act`` rose last and stayed high, the
read ran to the end, and ``done`` then held ``act`` clear through the next edges. The bench
counted 11 failures. Each output change now cancels any change still in flight, and ``done``
wakes the output process, so the reset wins. The control harness of the transistor benches
(``rtl/ctrl_cosim.sv``) scheduled its outputs the same way and is changed alike, although no
transistor bench resets in the middle of an access. The logic bench then counted 0 failures.

Icarus and the parameter file
-----------------------------

The model first read ``name_mode`` keys with string methods and a ``case`` on strings. Icarus 13
compiled both, then failed at run time (``substr`` undefined, a width mismatch in the ``case``).
The file now gives each parameter's mode and table point as numbers, and the model compares the
names with ``==``.

Routed control slower than the benches' allowances
--------------------------------------------------

The transistor benches give the control 1.0 ns (fast mode) and 2.0 ns (low-voltage mode) from
CLK to every output, after review case R9. The first routed control (``flow/run.py``, OpenSTA
with a 5 % derate) needed 2.57 ns at ss_n40C_1v60 and 5.17 ns at ss_n40C_1v35, so the slow setup
slack was -3.17 ns. The path was the CLK port (0.15 ns), two clock buffers (0.61 ns), the flop
(0.80 ns), the buffers that hold ``act`` behind the request outputs (0.78 ns) and the port
buffer (0.24 ns). The kit's dfrtp_1 alone takes about 1.02 ns at 1v60 and 2.10 ns at 1v35 with
the derate, so no setting of the flow can meet the allowances. The libraries are at -40 C, the
coldest the kit has at ss, while the specification ends at 0 C.

- Attempt 1: clock tree from clkbuf_4 and clkbuf_8 only, and the lag check moved from the port
  buffer's input to its output: -3.17 ns (0.06 ns and 0.15 to 0.29 ns gained).
- Attempt 2: ``done`` clears ``act`` through a gate after the flop, so the fall of ``act`` skips
  the lag buffers. The clear went from 2.44 to 1.27 ns (1v60) and from 5.25 to 2.70 ns (1v35),
  but the hold repair that holds ``act`` back then overshot, and the slack fell to -3.76 ns. A
  reviewer with no part in the change then showed that the gate raises ``act`` again after a
  reset shorter than the lag chain (review case R26), so the gate was taken out again.
- Attempt 3: a clock tree of one level, tried by hand on the placed design. The tree builder
  still split the flops into two clusters and gave 0.84 to 0.93 ns of insertion delay, worse than
  before, so it was not kept.

The row ``logic_setup_slow`` stays open in ``signoff/pending`` with the best figure, -3.17 ns.
The transistor benches keep the allowances, so their access times and cycles assume a control
faster than the kit's cells at ss_n40C. The datasheet says so.

The row closed once the benches took the routed control's own delays and the flow stopped
inserting the lag chain (entry "Control on its routed timing" below): 0.0058 ns in the
clean-clone CI run of 3ead45e.

Flow constraints that were silently lost
----------------------------------------

- ``set_data_check`` between two ports is ignored by OpenSTA, and a data check added after
  timing is never an endpoint, so the first act-lag check repaired nothing. The checks now end at
  pins inside the design and are set before the clock tree is built.
- A false path from the clock to the fall of ``act`` also covered ``done``, whose input delay is
  launched by the clock. It now starts at the registers.
- OpenSTA skips the flops' clear arcs by default, so the ``act`` clear figure enables them for
  its own measurement alone.

CPU budget with the model and the flow
--------------------------------------

With the model, march, yield, logic and flow benches the budget is 200 CPU minutes. Two steps
were measured on one corner before the clean-clone run.

- Pattern decks with a voltage tolerance of 100 uV in place of 1 uV, and an absolute current
  tolerance of 0.1 nA: ``pattern_fast`` at tt took 507 s against 542 s, both run together on the
  same machine, with 512 bits, no Q change in writes and a word-line peak of 0.550 % against
  0.551 % (extracted leaf cells).
- ``pattern_lv`` with the supply ramp cut from 50 ns to 20 ns and the settling before and after
  it from 20 ns to 10 ns: 679 s at ss_cold against 703 to 730 s in the last two clean-clone runs,
  with 512 bits and a word-line peak of 0.44 % through the ramp.

The model benches were cut as well. The sense-slice read of the block runs stops once both
outputs have moved and ``done`` has risen, not at 10 ns (74 s to 70 s a march run).

The clean-clone CI run of 77dff42 still cost 289 CPU minutes (sum of the run folders' wall
times, seven runs at a time, faults included), and its longest run, ``pattern_lv`` at ss_cold,
took 817 s. A second clean-clone run, of 8ca09d4 with the same decks, cost 246 CPU minutes with
its longest run at 730 s. In the run of 77dff42 the pattern decks ran 5 to 20 % longer than in
the run of d689dc1, and the sense samples, which did not change, 10 to 35 % longer, so the
machine's speed under load moves these sums by more than the steps above save. The new benches cost 25 minutes (model 5, march 10,
yield 8, flow 1, logic bench 0.5). Both the budget and the cap on one run stand in
``signoff/pending``. What is left would have to come from fewer or shorter whole-macro runs,
which the specification's rows at every corner do not allow.

Control on its routed timing
----------------------------

The review of the second landing ran ``access_fast`` with a copy of the harness carrying the
routed control's delays and lost every second read at ss_cold (R29). The benches had given the
control 1.0 ns, 2.0 ns and 0.15 ns, and the buffers that the flow inserted to hold ``act``
behind the request outputs sat on both its set and its clear.

- The flow no longer inserts those buffers. Without them the routed control takes 1.85 ns and
  3.82 ns from CLK to ``act``, 2.10 ns and 4.37 ns to the latest request output, and 1.38 ns and
  2.93 ns from ``done`` to ``act`` falling (ss_n40C_1v60 and ss_n40C_1v35, ``logic_flow`` in
  the clean-clone CI run of 3ead45e). ``act`` then leads the requests by up to 0.43 ns and 0.91 ns.
- A decoder-only deck, with ``act``, ``ra0``, ``rd`` and ``wr`` stepping together through kit
  buf_2 cells, showed that the decoder of 56756cd opened ``row_en`` only 0.58 ns after the
  address buffers had settled at ss, 0 C and 1.62 V (1.09 ns at 1.35 V), and only 0.31 ns
  (0.62 ns) after ``rden``, against leads with half again of 0.64 ns (1.36 ns). At ff, 85 C
  and 1.5 V, ``rden`` led by 0.22 ns against the 0.58 ns by which the benches' own slow-library
  delays make ``act`` lead there.
- Four plain inverters added to the ``act`` path gave 0.29 ns more at ss and 1.35 V. Four
  inverters each loaded by a 1 um by 1 um nfet gate gave 0.93 ns. ``rden`` stayed the shortest
  margin, so ``rd_b`` now comes from a wide inverter and four NOR2s drive ``rden``, and the gate
  loads grew to 1.5 um by 1 um. ``rden`` then rises 1.00, 1.68, 0.71 and 0.50 ns before
  ``row_en`` at ss 1.62 V, ss 1.35 V, ff 1.5 V and ff 1.98 V.
- A lag placed in front of the old NOR2 would also have held ``row_en`` open after ``act`` fell.
  RBLREP precharges on ``act``, so TRIP falls, ``rden`` and ``repa`` rise again and the rows
  could reopen before the lag had run out. The lag therefore feeds a NAND3 together with the
  undelayed ``act``, and ``row_en`` closes 0.38 ns after ``act`` falls at ss, 1.62 V.
- The ``lead_lv`` bench, with ``act`` leading the requests by 1.47 ns at ss_cold and 1.35 V,
  read a replica skew of 746 ps with the decoder of 56756cd and 29.7 ps with the lag line
  (extracted leaf cells, ``signoff sim``).

``access_fast`` at ss_cold, 1.62 V grew from 4.05 ns to 5.46 ns, of which about 0.9 ns is the
slower control and 0.55 ns the lag line.

Loop longer in writes than in reads
-----------------------------------

The cycles were first set from the access benches at ss_cold, whose reads let ``done`` fall
8.48 ns (fast, 1.62 V) and 16.67 ns (low-voltage, 1.35 V) after CLK, as 9.5 ns and 19.0 ns.
``pattern_fast`` at ss_cold then showed ``done`` falling 8.79 ns after CLK in its writes, so
9.5 ns was only 1.08 times the loop. The fast cycle is now 9.7 ns, and the latest fall of
``done`` that the flow's recovery check takes comes from the pattern benches, which run writes
as well as reads.

Flow budgets that move the routed delays
----------------------------------------

With the outputs constrained by the routed delays themselves, each change of a budget by 10 ps
moved the routed delays by up to 20 ps, and no run reached a result whose rounded figures equal
its own budgets. The flow now aims its repair 0.3 ns past the budgets (``SETUP_SLACK_MARGIN``),
after which the delays settled. The figures in ``rtl/control_timing.svh`` come from the run
before the last, and the last run, constrained by them, stays within every one of them. One run
failed on a dummy load that the clock-tree builder added with its output left floating, which
carries no parasitics, so the tree is now built without dummy loads.

Three attempts at a faster control were not kept:

- A buf_2 in place of the stock port buffer on ``done`` cut the clear from 1.38 ns to 1.17 ns
  (1v60) and from 2.94 ns to 2.49 ns (1v35), but hold repair then put dlygate4sd3 cells on the
  inputs, and one run missed setup at ss_n40C_1v35 by 0.32 ns on CE to ``wd[15]``.
- A clock-tree cluster of 32 sinks left the tree at two levels of clkbuf_8.
- A clkbuf_16 root was slower, 1.95 ns from CLK to ``act`` against 1.86 ns.

Sense slice read limit
----------------------

With the routed delays in the slice's control stand-in, ``sae`` falls 16.8 ns after the slice's
clock edge at ss_cold, 1.35 V, past the fixed 10 ns read limit of the slice. The limit is now
two cycles of the mode.

Stimulus times printed with too few digits
------------------------------------------

At the 9.5 ns cycle ngspice warned that the pin sources of ``pattern_lv`` had PWL time points
that did not increase. The stimulus writer printed times with four significant digits, so an
edge at 102.15 ns and its end at 102.25 ns both read 102.2 ns. The times now carry six digits,
and a test checks that every source's times increase in each bench's stimulus.

CPU budget on the routed control's cycles
-----------------------------------------

The review of the changed plan costed the new cycles before the clean-clone run (P6): 1.1 times
the loop at ss_cold lengthens ``pattern_fast`` from 527 to 636 ns of simulated time and
``pattern_lv`` from 759 to 1,122 ns. The clean-clone CI run of 3ead45e then cost 316 CPU minutes
(faults included) against 200, with ``pattern_lv`` at ss_cold at 966 s, over the 12 minutes
allowed to one run. The pattern runs took 145 minutes and the sense samples 84, 7 more than
before, because the slice now simulates the control's own delays before and after each read. No
step was found that shortens a run without shortening the cycle, which the loop sets, or
splitting ``pattern_lv``, whose 512 bits one run must read. The pattern benches' time-outs went
from 30 to 45 minutes, and the budget and the cap stay in ``signoff/pending``.

Read energy on the lag line
---------------------------

``read_energy`` at tt rose from 7.20 pJ (clean-clone CI run of 77dff42) to 7.63 pJ (run of
3ead45e), against 8 pJ. The change added the four gate-loaded inverters of the decoder's lag
line and the wide inverter and four NOR2s on ``rden``, and the bench now integrates the supply
charge over a 9.7 ns cycle. Their shares of the rise were not measured. No change was made, and
the row keeps 0.37 pJ.

Model bench without the done waveform
-------------------------------------

The first ``model`` run at tt after the readout learnt the fall of ``done`` stopped, because the
model bench's own whole-macro decks did not save ``v(xdut.done)`` and the shared access readout
now needs it. The model bench now writes its decks through ``benches/macro_run.py`` with
``done`` among the saved nodes, as the lead benches do, and the next run read 0.73 % and 0.14 %.

Two-core CI: levers tried
-------------------------

The clean-clone CI of 36bed13 pinned to two cores took 124.2 minutes and 242.7 CPU minutes, of
which the pattern runs took 125. We tried the levers below on single runs (``ngspice -b`` on
the first 100 ns of ``pattern_fast`` at tt, one core each, and ``signoff sim`` of whole pattern
runs on copies of the project). Each one either moved figures by far more than any run-to-run
spread (the runs are deterministic, so that spread is nil) or saved nothing, and none was taken.

- Largest step 200 ps with the d_cosim delay raised to match and absorbed in the harness. The
  100 ns probe fell from 76 s to 58 s of transient time, and whole runs from about 600 s to
  410 s (``pattern_fast`` at ss_cold) and 438 s (ff_hot). But ``pattern_fast`` at ff_hot then
  read 270 of 512 bits, mostly reading 1s as 0s, and ``done_fall_ns`` at ss_cold moved from
  8.79 to 8.97 ns. The same run with a 50 ps step read 512 bits at ff_hot (840 s), so the
  100 ps step stands.
- Newton tolerances. Relative tolerance 5e-3, voltage tolerance 1 mV or current tolerance 1 nA
  changed the iterations of the 100 ns probe by at most 4 % (5,503 to 5,720 for 1,232 to 1,255
  points), so the 4.6 iterations a point are not set by the tolerances. A fully idle copy of the
  same deck (every pin held) takes 2.1 iterations a point, so the extra iterations come with the
  switching.
- Integration. Gear took 6,122 iterations against 5,720 and no less time. Without device bypass
  the probe took 22 % longer.
- Step 400 ps with the LTE tolerance tightened (trtol 1, 2 and 3 in place of 7). The tighter
  LTE takes more points than it saves in idle time: 1,775, 1,276 and 1,092 points and 118, 90 and
  83 s against 1,252 points and 76 to 93 s.
- Sense slice step 100 ps in place of 50 ps. It saved about 11 % of a sample and moved the
  nominal margins at ss_cold, 1.35 V, by 2.6 mV and 0.4 mV and the word-line lead by 1.8 ps.

Where a sense sample spends its 14.5 s (ss_cold, 1.35 V, alone on a core): subcircuit and
parameter expansion 4.6 s, parsing 1.2 s, the operating point 2.7 s (79 direct Newton
iterations, with no gmin stepping), the read to the fall of ``sae`` about 5 s, and the offset
search 0.7 s. The expansion is of the kit's device subcircuits and the operating point holds
every latch by its initial condition, so neither is a lever without a smaller slice.

Margined control timing
-----------------------

The harness figures were the last routed delays rounded up by at most 10 ps, so a change off the
``act`` path moved it past them (review case R35). Three failures were met on the way to the
margined figures.

- Fixing ``act``'s flop before clock-tree synthesis stopped the flow (ODB-0370, a clock pin of a
  dont_touch instance cannot be reconnected). The flop is released just before CTS and fixed
  again after it.
- With the whole harness figure as the flow's budget, repair let the routed delays grow into
  the margin (requests by 23 ps in fast mode and 50 ps in low-voltage mode) and both lead shares
  passed their bound (0.669 and 0.673). The flow now repairs against the figures less the
  margin, and sign-off timing is taken against the figures themselves.
- Figures set at the bare margin over one run did not settle, because a new budget moves
  placement and the routed delays by up to 40 ps (``act`` from 1.854 to 1.896 ns over the runs).
  The figures take the worst routed delay over those runs with the margin on top. A fixed flop
  and buffer do not stop a load change on their net (8 to 9 fF in the R35 case), which the
  margin covers.

Low-voltage cycle against the loop at its own cycle
---------------------------------------------------

The cycles were set from ``signoff sim`` runs at ss_cold on the margined figures but at the old
cycles (9.7 ns and 19.0 ns), which gave loops of 9.006 ns and 17.297 ns, so 9.91 ns and 19.03 ns.
The loop depends a little on the cycle, because the inputs change half a cycle ahead of CLK. In
the clean-clone CI run of 855270e, at the new cycles, the loops read 8.955 ns and 17.311 ns, so
the low-voltage cycle is 1.099 times its loop, 0.07 % short of 1.1. ``done`` still falls
0.996 ns before the next edge there (``done_before_clock_lv``). The next change to the timing
file should raise ``CYCLE_LV`` to 19.05 ns and take the loop from a run at that cycle.

Two-core CI: levers taken and tried at 855270e
----------------------------------------------

This is the third recorded attempt at the two-core budget, after the entries on CI over its
CPU budget and on the levers tried at 36bed13. The clean-clone CI of 855270e cost 281 CPU minutes
on eight cores, close to the 303.7 of 36bed13, so a two-core run would again have passed
100 minutes. The levers below were tried on single runs, one core each, against the run before
the change at the same corner, and a lever was taken only where every figure it printed stayed
the same.

- Taken: transparent huge pages. ngspice holds about 3 GB for a whole-macro deck and about
  1.25 GB for a sense sample (the slice's deck expands to about 275,000 lines, 48 model bins an
  instance), and this machine gives huge pages only where a program asks for them (``madvise``).
  With ``GLIBC_TUNABLES=glibc.malloc.hugetlb=1`` glibc 2.41 asks for them. The first 40 ns of
  ``pattern_fast`` at tt took 40.7 s against 49.1 s (transient 27.4 s against 33.4 s, expansion
  11.7 s against 13.8 s) and wrote byte-identical waveforms; a sense sample at ss_cold, 1.35 V,
  took 12.4 s against 15.1 to 20.4 s and printed the same figures. The Makefile exports the
  variable, so ``make signoff`` and ``make check`` carry it.
- Taken: the sense read run ends 0.3 ns after both outputs have latched their bits, once the
  amp's decision time (1 ns) has passed, or after ``sae`` falls if that comes first. At ss_cold
  and 1.35 V ``sae`` stays up 6.5 ns, while Q0 lands 1.61 ns and Q1 0.73 ns after it rises. Every
  figure was the same to 0.01 mV in nominal runs at ss_cold and ff_hot at 1.35 V and 1.62 V and in
  one mismatch sample at ss_cold, 1.35 V, and a sample took about 22 % less (17.1 s to 12.1 s at
  ss_cold, 1.35 V). A run whose outputs do not latch still runs to the fall of ``sae``, and one that
  reaches neither fails (a test replays a held Q0).
- Rejected: ``nrd = nrs = 0`` in the periphery, which cut the whole-macro equations from 22,502
  to 19,724 but saved no time and moved ``done_fall`` at tt by 0.48 ns (the kit puts about
  260 ohm of diffusion in each of them).
- Rejected: ``itl4 = 30``, which gave the same run at the same cost.
- Rejected: device bypass in the sense slice, which moved margins by 2.5 mV and ran slower.
- Not taken: starting ``pattern_lv`` from the cells that its first sixteen fast writes leave,
  which would save 14 % of the run (those writes are cycle for cycle the first sixteen cycles of
  ``pattern_fast`` at the same corner and supply), because it drops the fast-write stimulus from
  the low-voltage bench.
- Not pursued: the DC sweep of the march bench's currents takes 37 Newton iterations a point
  (2,405 for 65 points, 7.5 s).

To find the run-to-run spread of ``pattern_fast`` at tt, null perturbations were run on whole
runs: a 1e-21 F capacitor on one node moved ``done_fall`` by 1 ps and reordering two instances
moved ``wl_peak`` by 2e-5 %, from 512 bits, 0.5990 %, 7.2667 ns and a ``done`` to clock of
2.64327 ns. The profile of that run: 7,981 points, 37,983 Newton iterations, device load 432 s,
factor 54 s, solve 14.6 s and truncation 37 s of 593 s.

The clean-clone CI of e4a88f7, which has both levers, pinned to two cores, ended green after
133.5 minutes and 260.8 CPU minutes, with every row's figures as in the run of 855270e. The
levers took about 13 % off a pattern run at tt and the sense samples cost 62 CPU minutes, but the
lead benches, the fast-library harness and the longer cycles added since 36bed13 cost more than
that. What is left is the simulations' own cost: the pattern runs take 117 CPU minutes at a
100 ps step that binds, and each of the 261 sense samples spends about 6 s of its 13 to 15 s
parsing the slice and expanding the kit's mismatch models for its 1,264 devices. Reaching 100 minutes needs
about 60 CPU minutes less, which no lever that keeps the figures has given, so the budget stays
open. Levers for the next attempt are a lighter sense slice that keeps its loads (its 14 other amp
inputs and loads are 392 of its devices) and a step study of the pattern decks.

Where a sense sample spends its time now (sample 50 of ss_cold, 1.35 V from that run, rerun alone
on one core with huge pages, 14.5 s in all, the same figures): loading the slice (parsing and the
expansion of the kit's subcircuits and parameters) 4.8 s, the read to the rise of ``sae`` 8.0 s,
the rest of the read 1.3 s and the offset search 0.3 s. A transient of 1 ps alone, which is the
operating point with the devices' set-up, took 2.5 s, and the read's transient points cost
5.7 ms of device load a Newton iteration (1,010 iterations for 322 points).

Edge wiring from cells extracted alone
--------------------------------------

``layout/edge_wiring.py`` was to write the edge wiring of ``spice/core.sp`` as the extracted
core less the sum of its extracted cells, pair by pair, with line-to-line couplings kept as
couplings. On the shielded core it stops: 50 pairs come out below zero, WBLB to VSS by 3.28 fF
a column (2.20 fF in the core against 5.53 fF in the cells), VDDA to VSS by 4.65 fF, each WWL
and WBL to VSS by about 0.33 fF and REPEN to RBLREP by 0.06 fF. A cell extracted alone sends
its edge fringe to the substrate, and in the array that field ends on the neighbouring line
(WBLB faces WBLB across the cell side, 6.71 fF a pair). Every line's total still comes out
positive (WBLB 3.90 fF), and the read bitlines' pairs are all positive since the shields
(before them, RBL1 to VSS was also 4.0 fF below zero). The cells already hold most of the
coupling inside a cell (WBL to RBL 7.96 of 8.45 fF) and almost none between cells. The ways
on are a negative to-supply capacitor where a line's total stays positive, cells extracted with
neighbours around them, or the whole-macro benches on the extracted core itself, and each
moves every figure of the read path, so it waits for a CI run of its own.

Reference centred in rate: first attempts
-----------------------------------------

Review case R30 asks for a read-1 differential at ``sae`` within 0.85 to 1.15 of the read-0 one.
The nominal slice gives 0.699 (ss_cold, 1.35 V), 0.851 (ff_hot, 1.35 V), 0.924 (ss_cold, 1.62 V)
and 0.862 (ff_hot, 1.62 V). Every figure here is from ``signoff sim`` of the ``sense`` bench
with ``--samples 0`` (no mismatch) on a copy of the project, extracted leaf cells and the SPICE
netlist above them, and none of the circuits below has landed. MODE picks the added reference
strength, as it picks the replica load, because a change of the dummy sampling load would move
RBLREP and with it ``sae``.

- Attempt 1: long-channel legs drawing current from RBLREF, the RRWL device on top (0.42/0.45,
  legs of 0.42/16 on VDDA and on the low-voltage select). The ratios came out 1.15, 2.08, 1.95
  and 2.33 (in the order above), because RBLREF shared its charge into the inverted 16 um
  channels as soon as RRWL opened: a step, not a rate.
- Attempt 2: the same legs with the long devices on top. The ratios fell to 0.56, 0.40, 0.46 and
  0.30, because the long channels held RBLREF flat for about 300 ps after the word line rose.
- Attempt 3: a trim node in the timing block built as a small copy of a conducting bitline (an
  RBL's precharge and dummy load, the RRWL read device over a four-device leg, and a two-device
  leg that only low-voltage mode turns on), coupled onto RBLREF by a MIM capacitor. With 8 fF
  the ratios were 0.746, 0.969, 0.976 and 0.900, and with 10 fF 0.759, 0.996, 0.985 and 0.908.
  ``sae`` moved by at most 10 ps, and RBLREF lost 26 mV of headroom at ss_cold, 1.35 V. Ten
  mismatch samples there kept every margin (ratios 0.69 to 0.79, least headroom 88 mV).

At ss_cold and 1.35 V the amps' sampled copy of RBLREF lags the line by about 190 mV at ``sae``
(line 0.656 V, sampled 0.914 V with the 10 fF trim): both devices of the sampling gate are nearly
off in the 0.7 to 0.95 V band, so 79 mV more fall on the line moved the sampled node by 15 mV. A
stronger trim would carry ff_hot at 1.35 V past 1.15 long before ss_cold reached 0.85. A one-off
run with low-threshold PMOS in the sampling gates of the amps and the dummy loads gave 0.943 and
0.898 at 1.35 V but moved ``sae`` by about 0.6 ns, because RBLREP carries a dummy load too. The
next attempt is therefore in the sampler, with the replica load kept as it is.
