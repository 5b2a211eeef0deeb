# tickselect

tickselect is a 256-bit static RAM hard macro (16 words of 16 bits) in SKY130. It is the retained
working RAM of an ultra-low-power microcontroller for normally-off sensor nodes. The array uses 8T
cells, so a read never disturbs the stored data. The macro reads in a fast mode (1.62 to 1.98 V)
and in a low-voltage mode (1.35 to 1.5 V) chosen by the MODE pin, both over 0 to 85 C.

Each single-ended read bitline is sensed differentially against one shared reference bitline,
which half-current reference cells on the selected row discharge at half the rate of a conducting
cell (dynamic reference-bitline sensing). A replica bitline sets the sense time, and MODE picks its
load: ten replica cells conduct in fast mode and two in low-voltage mode, so the swing at sense
enable grows where variation is worst.

## Block diagram

```
            CLK RST_N CE WE MODE A[3:0] D[15:0]
                 |                              |
   +-------------------+  ra[3:0]  +-----------------------------------------------+
   | ctrl (SV, cosim)  |---------->| decoder: gated 2-to-4 predecoders, NAND3 row  |
   | registers A D WE  |  act rd wr|  gates, inverter word-line drivers; replica   |
   | MODE; act cleared |---------->|  row through a copy of the same stages        |
   | by done           |  lv       |  (REPEN off in low-voltage mode)              |
   +-------------------+---------->+-----------------------------------------------+
      ^ done   | wd[15:0]                 | RWL[15:0] WWL[15:0] RRWL REPEN
      |        |                          v
      |        |          +-------------------------------------------------------+
      |        |          | core: 16x16 bitcell8t | 16 refcell  | 16 replcell      |
      |        |          |  RBL[15:0] WBL/WBLB   |  RBLREF     |  RBLREP           |
      |        |          +-------------------------------------------------------+
      |        v                   |                    |             |
      |   +-------------------------------------------+ |     +-----------------+
      |   | column x16: RBL precharge, write driver,  |<+     | timing: trip    |
      |   | dummy sampling load, sense amp, output    |<------| inverter, sae   |
      |   | latch, Q driver                           |  sae  | buffer (rd),    |
      |   +-------------------------------------------+  pcg  | done branch     |
      +---------------------------------------------------------------- done
                          Q[15:0]
```

## Design

The 8T cell keeps its 6T core for hold and write alone: pull-up 0.42/0.15, pull-down and pass
gate 0.64/0.15. Its read stack is two nfet_01v8_lvt devices of 0.84/0.45, the driver on QB and
the access device on RWL, so a cell storing 0 discharges its read bitline. The reference cell has
four devices of the same size in series, two on RWL and two on VDDA, and draws 0.50 to 0.52 of a
conducting cell's current over the corners (DC, schematic, a one-off deck; 0.517 to 0.525 on the
extracted core in `core_refratio` of the CI run of d689dc1). The replica cell has the bit cell's stack with its
driver gate brought out: on VDDA in two rows, on REPEN (not `lv`) in eight, so that ten replica
cells conduct in fast mode and two in low-voltage mode.

A read starts at the clock edge. The control registers the request and raises `act`, which turns
off the read-bitline precharge. The routed control may raise `act` up to 0.91 ns ahead of the
address and `rd`, `wr` at 1.35 V (`logic_flow` in the clean-clone CI run of 3ead45e), so the predecoders open only after `act` has run down a lag
line of four loaded inverters in the decoder, which covers that lead with half again to spare.
`act` falling closes them without the lag. The selected read word line rises together with the replica word line RRWL,
which comes through a copy of the read row path, gate for gate and load for load. When the replica
bitline crosses the trip inverter, the read row gates close through `rden`, and four inverter
stages later the `sae` buffer fires the sixteen sense amps. Each amp samples its read bitline and
the shared reference bitline through CMOS transmission gates that open at `sae`, then regenerates
into a set-reset latch that drives Q. The predecoders close at `sae`. `done`, taken from a branch
matched to the `sae` buffer, clears `act`, and the bitlines precharge again only once `act` and
`sae` are both low. A write drives the write bitlines from a cross-coupled driver and pulses the
write word line through the same predecoders. It ends through the replica like a read, while
`sae` stays low and Q holds. The control loads its write-data register only in writes.

A read word line's load depends on the word, because an access gate over a conducting driver
carries more channel charge. RRWL carries one dummy gate besides its ten replica cells, which
puts it between the all-0 and all-1 words, and six gates with their channel on REPEN, which make
up in low-voltage mode for the eight replica cells whose drivers are then off.

Every read bitline, the reference bitline and the replica bitline carry the same sampling load:
the reference bitline has sixteen amp inputs, and every other line one amp input and a dummy load
equal to fifteen more.

| Port | Direction | Width | Function |
|---|---|---|---|
| CLK | in | 1 | a rising edge starts an access when CE is high |
| RST_N | in | 1 | asynchronous reset of the control, active low |
| CE | in | 1 | chip enable, sampled at CLK |
| WE | in | 1 | 1 writes D to word A, 0 reads word A to Q |
| A | in | 4 | word address |
| D | in | 16 | write data |
| MODE | in | 1 | 0 fast mode, 1 low-voltage mode, sampled with CE |
| Q | out | 16 | read data, held until the next read |
| VDD | supply | | periphery |
| VDDA | supply | | bitcell, reference and replica columns and the read-bitline precharge |
| VDDL | supply | | control logic (its own supply in the benches, so read energy leaves it out) |
| VSS | supply | | ground |

Q is unknown until the first read after power-up. `done` must fall before the next clock edge,
which sets the shortest cycle. The loop from CLK through the access and the clear of `act` to
`done` falling is measured at ss_cold, and every bench runs at 1.1 times it or more (see the
table of control timing below).
The MCU changes the supply only while the macro is idle, with MODE set to 1 before VDD leaves the
fast range.

## Drawn core

`layout/core.tcl` draws the bit cell, the reference cell and the replica cell in Magic on one
pitch of 3.12 by 5.31 um, under the kit's ordinary logic rules, so that they tile by abutment:
word lines run across on metal 1, bitlines down on metal 2, and the supply rails are shared
between mirrored rows. The reference cell keeps the bit cell's 6T core and differs only in its
read stack, and the replica cell differs only in its driver gate, so both see the same
surroundings as a bit cell. The script tiles the core as 16 rows of 16 bit columns, the reference
column and the replica column, framed by a row and a column of dummy cells on every side. RRWL
and REPEN run on metal 3 over the replica column. Every port is labelled on metal in the top
cell. `make layout` writes the GDS to `build/layout/`, and `make layout-png` draws
`doc/core.png` from it with `layout/plot.py`.

![Drawn core](doc/core.png)

Every facing pair of read bitlines, and RBL15 and RBLREF, has a 0.14 um VSS line on metal 2
between them, 0.16 um from each, tied to the VSS rail in the top dummy row; RBL0 has one on its
dummy side too, so that all sixteen carry the same load. RBLREF and RBLREP each have a supply line on both sides: their own
column's write bitline track, drawn whole as VDDA, and a VSS shield or the dummy column's VSS
strap. RRWL runs between the replica column's write tracks. The shields left the pitch and the area as they were
and, in `signoff extract` of the core before and after, cut the coupling of facing read bitlines from
7.24 to 1.30 fF, of RBL15 to RBLREF from 7.67 to 1.62 fF and of RRWL to RBLREP from 2.39 to
1.03 fF, while each read bitline gained 3.4 fF and RBLREF 6.2 fF in all. Most of what is left
between bitlines lies between their via landings on metal 1, which only a change of the bit cell
would shield.

The whole-macro, sense, hold and write benches simulate the three leaf cells as extracted from
this layout (capacitance only). `spice/core.sp` keeps as capacitors only what the leaf cells do
not carry: each bitline's run through the dummy row to the array edge and the coupling between
neighbouring cells. Those values are estimates from the core as drawn before its read bitline
shields (4 fF a bitline, 2 fF on RBLREF), and the shielded core less its cells carries more
(extracted core and cells, summed by `layout/edge_wiring.py` on this layout):
about 7.6 fF a read bitline, 10.4 fF on RBLREF and 6.1 fF on RBLREP. `make edge-wiring` extracts
the core and its cells and writes that section from the difference, but it stops today, because a
cell extracted alone sends to VSS field that ends on the neighbouring line in the array (WBLB to
VSS comes out 3.3 fF below zero). This stands in `signoff/pending` (`core_edge_wiring`). The configuration
`signoff/core.toml` (kind analog) judges the drawn core alone: DRC in both decks, LVS against
`spice/core.sp` and the leaf schematics, extraction, and the reference column's current over a
conducting bit cell's on the extracted core at tt, ss_cold and ff_hot.

## Real-number model

`model/tickselect.sv` is a real-number SystemVerilog model of the whole macro. It contains the
control RTL itself, and everything analog becomes a few equations whose parameters come from
block runs at the same corner. An access runs as follows.

- `act` reaches the decoder after the clock input buffer, the routed control's CLK-to-`act`
  delay of the mode and the output buffer (`t_in + t_act + t_out`), and the request outputs
  `t_in + t_request + t_out` after CLK. The access takes the requests as the array sees them
  when its word lines open.
- The selected read word line and RRWL rise as straight edges centred `t_dec` and `t_rdec`
  after `act`, taking `t_wl_rise` and `t_rwl_rise`.
- Every read bitline, RBLREF and RBLREP start at the supply and fall as
  dV/dt = -g(V_WL) I(V_BL) / C, integrated in steps of 5 ps. I is the line's pull-down current
  against its own voltage (a conducting cell, a cell on an unselected row storing 0, the
  reference cell, or the replica column with the load that MODE selects), g is a cell's current
  against its word-line voltage as a share of the full value, and C is the line's capacitance.
- RBLREP crossing the DC switching level of the trip inverter sets TRIP `t_trip` later. The read
  rows close `t_close` after TRIP, `sae` fires `t_sae` after it and `done` `t_done` after it.
- At `sae` each bit is decided as RBL against RBLREF less the amp's offset (zero in the
  nominal model), and Q moves `t_q0` or `t_q1` later, for a 0 or a 1.
- `done` clears `act` through the control, which drops it `t_in + t_clear + t_out` later, and
  `done` falls `t_done_fall` after `act` falls, once the replica bitline has recovered.

`benches/blocks.py` measures the parameters in each mode at its own supply (the corner's `vdd`
in fast mode and `vlv` in low-voltage mode):

| Parameters | Block run |
|---|---|
| I tables (9 points from 0 V to the supply) | DC sweep of the line voltage: a bit cell storing 0 on a selected row and one on an unselected row, the reference cell, and the replica column with RRWL and REPEN driven by the decoder (`act` and `rd` high, LV set by the mode) |
| g tables | DC sweep of the word line of a conducting bit cell and of a reference cell, bitline at the supply |
| trip level | DC sweep of `tim_trip` |
| C of RBL, RBLREF, RBLREP | each line as the macro builds it, word lines low and precharge off, discharged by 60 uA from 90 to 50 % of the supply |
| `t_in` | pin driver and the control's input buffer on CLK |
| `t_out`, `t_dec`, `t_rdec`, rise times, `t_trip`, `t_close`, `t_sae`, `t_done`, `t_q0`, `t_q1`, `t_done_fall` | one read of the sense slice without mismatch, which drives its word lines through the decoder and its amps through the timing block, run on until `done` has fallen |
| `t_act`, `t_request`, `t_clear` | the routed control's delays of the mode in `rtl/control_timing.svh`, as the harness gives them |

Three command benches run the model:

- `model` at tt measures the parameters, runs the model's reads of the all-0 and all-1 words in
  each mode and the same reads on the whole macro (transistors, control in d_cosim, fast mode at
  1.8 V and low-voltage mode at 1.4 V), and prints the model's error in each mode.
- `march` at every corner runs March C- on a solid background, the checkerboard and its inverse
  on the full array in each mode (1,792 bits read a mode) and counts read bits that come out
  wrong. It also prints the model's replica fall time with the low-voltage load over the fast
  load, both at the low-voltage supply.
- `yield` at ss_cold and ff_hot, 1.35 V, runs twelve mismatch samples of the sense slice (seeds
  1 to 12), takes the mean and sigma of the margin for each data value, and has the model
  extrapolate the failure rate of a read bit as the Gaussian tail below 0 of the worse value,
  and that of a 256-bit array read as one less the chance that every bit is right. Twelve
  samples reach about 1.4 sigma, and the extrapolation goes 18.7 to 21.8 sigma beyond them in
  the clean-clone CI run of 3ead45e, which the bench prints as `extrapolation_sigma`. The rate therefore rests on the margin being
  Gaussian far past anything sampled. It says that the mean lies many sigma from 0, not that
  reads fail at that rate.

`model/typical.params` holds the typical-corner parameters, written by `make model-params`
from the march bench at tt, for the logic bench, which has no corner.

## Control

`rtl/tickselect_ctrl.sv` registers the request at CLK when CE is high and raises `act`, which
`done` clears asynchronously. Its outputs are listed below. In every transistor bench it runs in
d_cosim through `rtl/ctrl_cosim.sv`, which delays each path by the routed control's own figure:
CLK to `act`, CLK to the request outputs, and `done` to `act` falling. The harness takes the
figures of the Liberty library that matches the corner's process. At ff it takes the fast
libraries (ff_n40C_1v95 in fast mode, ff_n40C_1v56 in low-voltage mode), rounded down to 10 ps,
because there the hazard is a race. Everywhere else it takes the slow libraries (ss_n40C_1v60
and ss_n40C_1v35). The kit's typical library has no view at the low-voltage supply, so tt keeps
the slow figures. Every slow figure stands at least 50 ps or 3 % above its routed delay,
whichever is larger. The figures, the bench cycles and the latest fall of `done` are kept once,
in `rtl/control_timing.svh`, which the harness, the sense slice, the model, the logic bench, the
stimulus writer and the flow all read. `make rtl` builds the harness twice
(`build/rtl/ctrl_cosim.vvp` and `ctrl_cosim_ff.vvp`). The whole-macro benches write their own
decks through `benches/macro_bench.py` and `benches/macro_run.py`, which pick the harness and link
it into the run folder under a lowercase name, since ngspice lowercases d_cosim's `sim_args`.
Kit buffers on the harness's pins add about 0.1 ns on top, and its buf_2 into the 150 fF `wr` net
counts that load a second time, which errs on the slow side.

| Signal | Width | Function |
|---|---|---|
| `act` | 1 | access in progress, set at CLK, cleared by `done` |
| `rd`, `wr` | 1 | read or write, held until the next access |
| `lv` | 1 | MODE as registered with the access |
| `ra` | 4 | registered address |
| `wd` | 16 | write data, loaded in writes only |

`tests/logic/tickselect_tb.sv` is a self-checking testbench of the control inside the
real-number model, run in Icarus by the command bench `logic_bench` with `model/typical.params`.
It runs March C- and the checkerboard and its inverse in both modes, 200 random accesses a mode
with a fixed seed against a reference memory, CE-low cycles with the other pins scrambled, mode
changes while idle, and resets in the middle of reads and writes in both modes. It also watches
the sequencing (`act` and `done` low at every CLK edge, `act` falling only after `done`, `sae`
only in reads). It prints the failures and, after each reset, the control's outputs left unknown
or floating, Q included after a reset in the middle of an access. Q before the first read after
power-up is unknown by design and is not counted.

`flow/run.py` takes the control through the kit's stock OpenROAD flow on sky130hd and times the
routed result with OpenSTA, with a 5 % derate, at four libraries: ss_n40C_1v60 and ff_n40C_1v95
for fast mode, ss_n40C_1v35 and ff_n40C_1v56 for low-voltage mode. The flow repairs against the
harness figures less their margin, and sign-off timing is then taken against the harness
figures themselves, so the setup slack at the slow libraries is the margin left. After global
placement `flow/act_cells.tcl` fixes `act`'s flop (dfrtp_1) and port buffer (buf_6) and their
nets against repair. CTS must reconnect the flop's clock pin, so `flow/act_clock.tcl` releases it
for the tree and the same hook fixes it again afterwards, and `flow/sta.tcl` fails unless the
routed `act` path still runs through both fixed cells. The constraints take the mode's cycle
and check the recovery of `act`'s flop with `done` falling as late as the pattern benches show
it. For each library the script prints CLK to `act`, CLK to the latest request output, `done`
to `act` falling, the lead of `act`, and how long before CLK `done` must fall for the flop to
recover. The rows `logic_*_within_harness_slow` hold each of the three paths within its harness
figure at the worse slow library. The lead is covered in the decoder, and the `lead_fast` and
`lead_lv` benches make `act` lead the requests on the whole macro by 1.5 times the routed lead
at ss_cold and ff_hot.

The figures in `rtl/control_timing.svh`, in ns. The routed delays come from a `flow/run.py` run
on that file before commit 855270e, and the same flow run again on the final cycles gave the
same delays.

| Figure | Fast mode | Low-voltage mode | Source |
|---|---|---|---|
| CLK to `act` rising, slow library | 1.94 | 4.01 | routed 1.866 and 3.852 (ss_n40C_1v60, ss_n40C_1v35) with the margin, over the worst of the flow runs |
| CLK to the latest request output, slow library | 2.20 | 4.57 | routed 2.111 and 4.385 |
| `done` rising to `act` falling, slow library | 1.49 | 3.15 | routed 1.430 and 3.053 |
| CLK to `act` rising, fast library | 0.59 | 0.89 | routed 0.599 and 0.898 (ff_n40C_1v95, ff_n40C_1v56), rounded down |
| CLK to the latest request output, fast library | 0.67 | 1.01 | routed 0.675 and 1.010 |
| `done` rising to `act` falling, fast library | 0.44 | 0.65 | routed 0.440 and 0.654 |
| lead of `act` forced by the lead bench at ss_cold | 0.67 | 1.43 | 1.5 times the routed lead of commit 3ead45e (0.444, 0.950), above 1.5 times today's (0.422, 0.899) |
| lead of `act` forced by the lead bench at ff_hot | 0.21 | 0.32 | 1.5 times the routed lead of 3ead45e at the fast libraries, above today's (0.133, 0.197) and the fast harness's own difference |
| loop, CLK to `done` falling at ss_cold | 9.006 | 17.297 | `signoff sim` of `pattern_fast` (1.62 V) and `pattern_lv` (1.35 V) on these figures before commit 855270e |
| cycle of every bench and the datasheet | 9.91 | 19.03 | 1.1 times the loop |

Every figure in the table is of the schematic with extracted leaf cells, or of the routed control.

## Results

Every figure below comes from one `make check` run in a clean clone of commit 855270e
(2026-12-23), in a folder named `CI-Check`, written into the table by `doc/plots/rows.py` from that run's reports. Both
configurations ended in `SIGNOFF PASS`. The clean-clone run of commit e4a88f7, pinned to two
cores in a folder named `CI-Final`, also ended in `SIGNOFF PASS` for both and printed the same
worst, least and greatest figure in every row (compared row by row with this table).

The shields and the edge-wiring generator came after e4a88f7. For them a clean clone with an
empty HOME ran the tests (248 passed) and `signoff run signoff/core.toml` (`SIGNOFF PASS`, the
same `reference_over_bit` figures). `signoff/tickselect.toml` was not run again, because no file
it reads changed except comment lines of `spice/core.sp`, and the three leaf cells that
`layout/core.tcl` writes came out the same (compared cell by cell with the run of e4a88f7). The bit cell, reference cell and replica cell are
extracted from the drawn layout in every transistor run, and everything above them is the SPICE
netlist. The row of `signoff/core.toml` runs on the extracted core. signoff words the rows of
`signoff/tickselect.toml` "on the schematic" because that configuration is of kind `models`. The
model rows come from the real-number model on parameters of that run's block runs, and the logic
rows from Icarus and the routed control. "Worst" is the worst value over the corners and samples
that the row asks for, and "Where" names that corner.

| Row | Limit | Worst | Where | Run | Netlist | Status |
|---|---|---|---|---|---|---|
| `pattern_fast_typical` | at least 512 bits | 512 bits | tt | `pattern_fast` | schematic, extracted leaf cells | met |
| `pattern_lv_typical` | at least 512 bits | 512 bits | tt | `pattern_lv` | schematic, extracted leaf cells | met |
| `pattern_fast` | at least 512 bits | 512 bits | tt, worst of 5 values from 512 to 512 | `pattern_fast` | schematic, extracted leaf cells | met |
| `pattern_lv` | at least 512 bits | 512 bits | tt, worst of 5 values from 512 to 512 | `pattern_lv` | schematic, extracted leaf cells | met |
| `access_fast` | at most 6 ns | 5.5585 ns | ss_cold vdd=1.62, worst of 5 values from 3.0939 to 5.5585 | `access_fast` | schematic, extracted leaf cells | met |
| `access_lv` | at most 20 ns | 11.76 ns | ss_cold vdd=1.35, worst of 5 values from 5.286 to 11.76 | `access_lv` | schematic, extracted leaf cells | met |
| `sense_margin_d0_mean` | at least 0 mV | 443.56 mV | ff_hot vdd=1.35, mean of 100 samples, worst of 2 values from 443.56 to 655.46 | `sense` | schematic, extracted leaf cells | met |
| `sense_margin_d0_spread` | at most 0.25 | 0.047782 | ss_cold vdd=1.35, sigma/mean of 100 samples, worst of 2 values from 0.047094 to 0.047782 | `sense` | schematic, extracted leaf cells | met |
| `sense_margin_d1_mean` | at least 0 mV | 375.84 mV | ff_hot vdd=1.35, mean of 100 samples, worst of 2 values from 375.84 to 455.76 | `sense` | schematic, extracted leaf cells | met |
| `sense_margin_d1_spread` | at most 0.25 | 0.047663 | ff_hot vdd=1.35, sigma/mean of 100 samples, worst of 2 values from 0.044084 to 0.047663 | `sense` | schematic, extracted leaf cells | met |
| `hold_margin_mean` | at least 0 mV | 355.59 mV | sf_cold temp=85 vdd=1.35, mean of 100 samples, worst of 5 values from 355.59 to 416.56 | `hold` | extracted leaf cell (bitcell8t) | met |
| `hold_margin_spread` | at most 0.25 | 0.045305 | sf_cold temp=85 vdd=1.35, sigma/mean of 100 samples, worst of 5 values from 0.023456 to 0.045305 | `hold` | extracted leaf cell (bitcell8t) | met |
| `write_margin_mean` | at least 0 mV | 241.27 mV | fs_hot temp=0 vdd=1.35, mean of 100 samples, worst of 10 values from 241.27 to 474.64 | `write` | extracted leaf cell (bitcell8t) | met |
| `write_margin_spread` | at most 0.25 | 0.11577 | fs_hot temp=0 vdd=1.35, sigma/mean of 100 samples, worst of 10 values from 0.057838 to 0.11577 | `write` | extracted leaf cell (bitcell8t) | met |
| `read_energy` | at most 8 pJ | 7.6145 pJ | tt | `energy` | schematic, extracted leaf cells | met |
| `array_leakage` | at most 1 nA | 3.0371 nA | tt temp=85 vdd=1.35 | `leakage` | schematic, extracted leaf cells | missed (stretch) |
| `checkerboard_1v2` | at least 512 bits | 512 bits | tt vlv=1.2 | `pattern_lv` | schematic, extracted leaf cells | met (stretch) |
| `model_fast` | at most 15 % | 0.376 % | tt | `model` | model | met |
| `model_lv` | at most 15 % | 0.083 % | tt | `model` | model | met |
| `logic_bench` | at most 0 | 0 | tt | `logic_bench` | logic | met |
| `logic_reset` | at most 0 | 0 | tt | `logic_bench` | logic | met |
| `logic_setup_slow` | at least 0 ns | 0.0738 ns | tt | `logic_flow` | logic | met |
| `logic_hold_slow` | at least 0 ns | 0.2513 ns | tt | `logic_flow` | logic | met |
| `logic_setup_fast` | at least 0 ns | 1.0354 ns | tt | `logic_flow` | logic | met |
| `logic_hold_fast` | at least 0 ns | 0.0777 ns | tt | `logic_flow` | logic | met |
| `logic_route` | at most 0 | 0 | tt | `logic_flow` | logic | met |
| `wordline_peak_fast` | at most 10 % | 0.99135 % | ff_hot, worst of 5 values from 0.43204 to 0.99135 | `pattern_fast` | schematic, extracted leaf cells | met |
| `wordline_peak_lv` | at most 10 % | 0.99135 % | ff_hot, worst of 5 values from 0.43204 to 0.99135 | `pattern_lv` | schematic, extracted leaf cells | met |
| `q_hold_in_writes_fast` | at most 0 bits | 0 bits | tt, worst of 5 values from 0 to 0 | `pattern_fast` | schematic, extracted leaf cells | met |
| `q_hold_in_writes_lv` | at most 0 bits | 0 bits | tt, worst of 5 values from 0 to 0 | `pattern_lv` | schematic, extracted leaf cells | met |
| `replica_skew_fast` | at most 50 ps | 19.121 ps | sf_cold vdd=1.62, worst of 5 values from 8.9497 to 19.121 | `access_fast` | schematic, extracted leaf cells | met |
| `replica_skew_lv` | at most 50 ps | 28.83 ps | sf_cold vdd=1.35, worst of 5 values from 11.458 to 28.83 | `access_lv` | schematic, extracted leaf cells | met |
| `sense_fast_margin_d0_mean` | at least 0 mV | 230.92 mV | ff_hot vdd=1.62, mean of 30 samples, worst of 2 values from 230.92 to 287.42 | `sense` | schematic, extracted leaf cells | met |
| `sense_fast_margin_d0_spread` | at most 0.25 | 0.087993 | ff_hot vdd=1.62, sigma/mean of 30 samples, worst of 2 values from 0.069978 to 0.087993 | `sense` | schematic, extracted leaf cells | met |
| `sense_fast_margin_d1_mean` | at least 0 mV | 200.31 mV | ff_hot vdd=1.62, mean of 30 samples, worst of 2 values from 200.31 to 267.45 | `sense` | schematic, extracted leaf cells | met |
| `sense_fast_margin_d1_spread` | at most 0.25 | 0.10054 | ff_hot vdd=1.62, sigma/mean of 30 samples, worst of 2 values from 0.068159 to 0.10054 | `sense` | schematic, extracted leaf cells | met |
| `replica_lv_slower` | at least 1.5 | 2.9129 | ss_cold vdd=1.35, worst of 5 values from 2.9129 to 4.0256 | `access_lv` | schematic, extracted leaf cells | met |
| `rblref_headroom` | at least 0 mV | 118.37 mV | ss_cold vdd=1.35 sample 10, worst of 200 values from 118.37 to 417.64 | `sense` | schematic, extracted leaf cells | met |
| `sense_nominal_d0` | at least 0 mV | 650.79 mV | ss_cold vdd=1.35 | `sense` | schematic, extracted leaf cells | met |
| `model_march_fast` | at most 0 bits | 0 bits | tt, worst of 5 values from 0 to 0 | `march` | model | met |
| `model_march_lv` | at most 0 bits | 0 bits | tt, worst of 5 values from 0 to 0 | `march` | model | met |
| `model_replica_lv_slower` | at least 1.5 | 4.8095 | tt | `march` | model | met |
| `lv_bit_failure` | at most -4.5 | -89.627 | ss_cold vdd=1.35, worst of 2 values from -120.29 to -89.627 | `yield` | model | met |
| `lv_array_failure` | at most -2 | -87.219 | ss_cold vdd=1.35, worst of 2 values from -117.89 to -87.219 | `yield` | model | met |
| `logic_act_lead_slow` | at most 0.667 | 0.6303 | tt | `logic_flow` | logic | met |
| `logic_act_lead_fast` | at most 0.667 | 0.6329 | tt | `logic_flow` | logic | met |
| `done_before_clock_fast` | at least 0 ns | 0.95451 ns | ss_cold, worst of 5 values from 0.95451 to 5.8172 | `pattern_fast` | schematic, extracted leaf cells | met |
| `done_before_clock_lv` | at least 0 ns | 0.99613 ns | ss_cold, worst of 5 values from 0.99613 to 5.9297 | `pattern_lv` | schematic, extracted leaf cells | met |
| `lead_wordline_peak_fast` | at most 10 % | 0.58216 % | ff_hot, worst of 2 values from 0.39052 to 0.58216 | `lead_fast` | schematic, extracted leaf cells | met |
| `lead_wordline_peak_lv` | at most 10 % | 0.55948 % | ff_hot, worst of 2 values from 0.4522 to 0.55948 | `lead_lv` | schematic, extracted leaf cells | met |
| `lead_replica_skew_fast` | at most 50 ps | 19.837 ps | ss_cold, worst of 2 values from 12.913 to 19.837 | `lead_fast` | schematic, extracted leaf cells | met |
| `lead_replica_skew_lv` | at most 50 ps | 28.636 ps | ss_cold, worst of 2 values from 20.419 to 28.636 | `lead_lv` | schematic, extracted leaf cells | met |
| `lead_bits_fast` | at least 80 bits | 80 bits | ss_cold, worst of 2 values from 80 to 80 | `lead_fast` | schematic, extracted leaf cells | met |
| `lead_bits_lv` | at least 80 bits | 80 bits | ss_cold, worst of 2 values from 80 to 80 | `lead_lv` | schematic, extracted leaf cells | met |
| `logic_done_recovery_slow` | at most 0 ns | -0.42 ns | tt | `logic_flow` | logic | met |
| `logic_done_recovery_fast` | at most 0 ns | -0.1354 ns | tt | `logic_flow` | logic | met |
| `logic_act_within_harness_slow` | at least 0 ns | 0.0738 ns | tt | `logic_flow` | logic | met |
| `logic_request_within_harness_slow` | at least 0 ns | 0.0892 ns | tt | `logic_flow` | logic | met |
| `logic_clear_within_harness_slow` | at least 0 ns | 0.0598 ns | tt | `logic_flow` | logic | met |
| `reference_over_bit` (`signoff/core.toml`) | 0.4 to 0.6 | 0.52521 | ff_hot, worst of 3 values from 0.51733 to 0.52521 | `core_refratio` | extracted | met |

The margin rows print the excess over the specification's limit, so a mean of at least 0 together
with a sigma over mean of at most 0.25 states that mean less 4 sigma meets the limit. One row is
not met. The stretch row `array_leakage` is missed, because the idle current is dominated by the
periphery on VDD (0.66 uA against 0.10 uA on VDDA in the run of d689dc1). With the control on its
routed timing, `access_fast` grew from 4.05 ns to 5.46 ns at ss_cold (about 0.9 ns of it the
control and 0.55 ns the decoder's lag line), and the margin on the control's figures brought it
to 5.56 ns. At ff_hot the whole-macro benches now run on the fast libraries' control delays, and
`access_fast` there reads 3.09 ns (4.37 ns on the slow figures of 3ead45e). All four
planted faults were caught in the same run: `amp_inputs_swapped` fails `sense_nominal_d0`,
`repen_ungated` fails `model_replica_lv_slower`, `act_not_cleared` fails `logic_bench`, and
`refcell_stack_one_pair` fails the LVS of the reference cell in `signoff/core.toml`.

## Quick start

Run the typical-corner pattern from a fresh clone (one whole-macro run on one core, so the same
on two cores). In a fresh clone with an empty HOME, in a folder named `TickSelect`, `make all`
and the run took 14 min 22 s together on a machine busy with other runs, and the run alone about
10 minutes on a quiet one. `make` exports the huge-page setting for its own targets only, so this
direct run goes without it.

```
make all && signoff sim signoff/tickselect.toml pattern_fast --corner tt
```

Run the tests and the whole sign-off (this is what `.ci/run` calls):

```
make check
```

On two cores (`taskset -c 0,1`) `make check` took 133.5 minutes in the clean-clone run of
e4a88f7, over the 100 minutes that CI allows it, and on this project's eight-core machine it
takes under an hour (see the run times below). The two-core budget is open in
`signoff/pending`.

## What the runs are made of

The configuration is of kind `models`, which does not itself check the points below, so they are
listed here.

| Point | How it stands |
|---|---|
| Corners | Every row without a `corners` list ran at all five corners of the locked file (tt, ss_cold, ff_hot, sf_cold, fs_hot), and both temperatures where the row asks for them. The sense rows ran at ss_cold and ff_hot, as the specification asks. |
| Transistors | Every analog block in the whole-macro benches is a transistor netlist on the kit's devices: the leaf cells netlisted from `cells/` and the SPICE levels in `spice/`. The control is the one block that is not: it runs as RTL in d_cosim, and each of its inputs and outputs passes through a kit standard-cell buffer on its own supply. |
| Figures from simulation | `benches/readout.py` reads the waveforms that the same ngspice run wrote, for the pattern, access and lead benches, which write and run their own decks through `benches/macro_run.py` and fail on any ngspice error or a control that does not load; `benches/hold.py`, `write.py` and `sense.py` run ngspice on the netlist that signoff hands them, once a sample, and fail when a run fails or its output can't be read. |
| Simulator settings | Every run has one ngspice thread, and the whole-macro decks and the sense slice use KLU. The whole-macro decks keep the largest step at 100 ps, no longer than the d_cosim delay. The access and energy decks, the model bench's own access runs and the lead benches keep the trtol of 1 that ngspice sets where XSPICE devices are present. The pattern decks judge logic levels and run with trtol 7, device bypass, a relative tolerance of 3e-3 and a voltage tolerance of 100 uV. The leakage deck judges an idle average and runs with trtol 7 alone. Every run started through `make` has glibc ask for transparent huge pages (`GLIBC_TUNABLES`), which changes no waveform. |
| Model | `model`, `march` and `yield` take every parameter of the real-number model from block runs of the corner on the same netlist that signoff hands them (`benches/blocks.py`), and `model` compares the model with its own whole-macro runs. `logic_bench` reads the typical parameters in `model/typical.params`. |
| Logic | `logic_bench` runs the control RTL inside the model in Icarus, and `logic_flow` runs the stock OpenROAD flow on the same RTL. Both have no transistor corner; their rows sit at tt with that reason. |
| Schematic or layout | The bit cell, reference cell and replica cell are simulated as extracted from `layout/core.tcl` (capacitance only) in every bench of `signoff/tickselect.toml` that uses them, the access rows included, as the specification states them. The other cells and the SPICE levels are schematics with estimated wire loads. signoff words every row of this configuration "on the schematic", because its kind is `models`; the drawn core alone is judged in `signoff/core.toml`. |
| Sense slice | The `sense` bench is a slice of the macro: two live columns of sixteen cells, fourteen more cells on the selected word line (all storing 0, the heaviest word), the reference and replica columns, sixteen amp inputs on RBLREF, and the decoder and timing netlists of the macro. Its read run ends 0.3 ns after both outputs have latched, once the amp's 1 ns decision time has passed, or after `sae` falls if that comes first. The table below compares it with the macro. |

### Sense slice against the macro

The table below was not run again for commit 855270e. Since then the slice's stand-in and the
macro's harness both take the margined figures, and at ff_hot both take the fast libraries'
figures, from the same timing file, so they still agree with each other, but the leads below
are those of the older figures.

The word-line lead is RWL less RRWL at half supply, rising, in picoseconds. The macro's figure is
its read of the all-0 word (word 5), the word the slice reads, taken from the waveforms of
`access_fast` and `access_lv`; the slice prints `wl_lead_ps`. Both come from `signoff sim` runs
without mismatch on the decoder, timing, core and control harness of commit 3ead45e, with
extracted leaf cells. The macro's runs used a 9.5 ns fast cycle, which moves no edge of a read.

| Corner | Mode | Macro lead | Slice lead |
|---|---|---|---|
| ss_cold, 1.62 V | fast | 11.7 | 17.7 |
| ff_hot, 1.62 V | fast | 16.2 | 14.9 |
| ss_cold, 1.35 V | low-voltage | 20.3 | 36.4 |
| ff_hot, 1.35 V | low-voltage | 19.8 | 25.5 |

The slice's read word line rises up to 16 ps later against RRWL than the macro's, so at three of
the four corners it samples a slightly smaller differential than the macro and errs on the safe
side. At ff_hot, 1.62 V it rises 1.3 ps earlier. At ss_cold, 1.62 V, with RBL0, RBLREF, `sae` and
the amp's sampled nodes saved in the macro as well, `sae` rises 1023 ps after RWL in the macro
and 1035 ps in the slice, and 0.3 ns after `sae` the two agree within 10 mV on RBL0, 0.4 mV on
RBLREF and 3 mV on the sampled nodes. The slice's control stand-in gives ACT, RD and the clear of
ACT the harness's delays, within 1 ps of the harness in a side-by-side run at tt and ss_cold.

## Sign-off

The project needs `signoff`, the sign-off tool installed on its machines, besides ngspice, xschem,
Magic, Icarus Verilog, Yosys and OpenROAD with the stock flow under `FLOW_HOME`, and the SKY130
kit under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is
signed off. A run that ends in `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`,
which CI prints. The locked limits are in `signoff/tickselect.limits.toml`, and the benches, cells,
project rows and planted faults in `signoff/tickselect.toml`.

The two commands are in the quick start above. `make check` builds the cell netlists, the control and the bench stimulus from source, runs the
pytest suite in `tests/`, then runs `signoff run` on every configuration in `signoff/` and prints
`signoff/pending`.

The datasheet's plots are made outside CI: `make datasheet-runs` records the runs into
`build/datasheet/` (about 40 minutes, at most three runs at a time), `make datasheet-plots` draws
the PNGs into `doc/` and needs matplotlib, and `make datasheet-rows` writes the table of rows
into `doc/datasheet.md` from the reports of the last `make signoff`.

## Run times

The run times below come from the clean-clone run of e4a88f7 pinned to two cores
(`taskset -c 0,1`, so `nproc` reads 2), started with an empty HOME from a folder named
`CI-Final`. Each entry is the wall time of the bench's runs at that corner, taken from the run
folders that signoff writes. Every run is one thread (ngspice, Icarus, or the flow with one core)
and two ran at a time, so the times stand close to CPU time.

| Bench | Corner | Runs | Seconds |
|---|---|---|---|
| `access_fast` | ff_hot, vdd = 1.62 V | 1 | 86 |
| `access_fast` | fs_hot, vdd = 1.62 V | 1 | 83 |
| `access_fast` | sf_cold, vdd = 1.62 V | 1 | 96 |
| `access_fast` | ss_cold, vdd = 1.62 V | 1 | 81 |
| `access_fast` | tt, vdd = 1.62 V | 1 | 73 |
| `access_lv` | ff_hot, vdd = 1.35 V | 1 | 147 |
| `access_lv` | fs_hot, vdd = 1.35 V | 1 | 143 |
| `access_lv` | sf_cold, vdd = 1.35 V | 1 | 151 |
| `access_lv` | ss_cold, vdd = 1.35 V | 1 | 152 |
| `access_lv` | tt, vdd = 1.35 V | 1 | 152 |
| `energy` | tt | 1 | 104 |
| `hold` | ff_hot, 85 C, vdd = 1.35 V | 100 | 64 (0.6 a sample) |
| `hold` | fs_hot, 85 C, vdd = 1.35 V | 100 | 69 (0.7 a sample) |
| `hold` | sf_cold, 85 C, vdd = 1.35 V | 100 | 65 (0.6 a sample) |
| `hold` | ss_cold, 85 C, vdd = 1.35 V | 100 | 73 (0.7 a sample) |
| `hold` | tt, 85 C, vdd = 1.35 V | 100 | 68 (0.7 a sample) |
| `lead_fast` | ff_hot | 1 | 257 |
| `lead_fast` | ss_cold | 1 | 237 |
| `lead_lv` | ff_hot | 1 | 285 |
| `lead_lv` | ss_cold | 1 | 275 |
| `leakage` | tt, 85 C, vdd = 1.35 V | 1 | 126 |
| `logic_bench` | tt | 1 | 38 |
| `logic_flow` | tt | 1 | 69 |
| `march` | ff_hot | 1 | 88 |
| `march` | fs_hot | 1 | 106 |
| `march` | sf_cold | 1 | 120 |
| `march` | ss_cold | 1 | 102 |
| `march` | tt | 1 | 98 |
| `model` | tt | 1 | 274 |
| `pattern_fast` | ff_hot | 1 | 558 |
| `pattern_fast` | fs_hot | 1 | 481 |
| `pattern_fast` | sf_cold | 1 | 555 |
| `pattern_fast` | ss_cold | 1 | 528 |
| `pattern_fast` | tt | 1 | 509 |
| `pattern_lv` | ff_hot | 1 | 663 |
| `pattern_lv` | fs_hot | 1 | 739 |
| `pattern_lv` | sf_cold | 1 | 719 |
| `pattern_lv` | ss_cold | 1 | 678 |
| `pattern_lv` | tt | 1 | 735 |
| `pattern_lv` | tt, vlv = 1.2 V | 1 | 839 |
| `sense` | ff_hot, vdd = 1.35 V | 100 | 1331 (13.3 a sample) |
| `sense` | ff_hot, vdd = 1.62 V | 30 | 419 (14.0 a sample) |
| `sense` | ss_cold, vdd = 1.35 V | 101 | 1529 (15.1 a sample) |
| `sense` | ss_cold, vdd = 1.62 V | 30 | 416 (13.9 a sample) |
| `write` | ff_hot, 0 C, vdd = 1.35 V | 100 | 55 (0.6 a sample) |
| `write` | ff_hot, 85 C, vdd = 1.35 V | 100 | 58 (0.6 a sample) |
| `write` | fs_hot, 0 C, vdd = 1.35 V | 100 | 52 (0.5 a sample) |
| `write` | fs_hot, 85 C, vdd = 1.35 V | 100 | 54 (0.5 a sample) |
| `write` | sf_cold, 0 C, vdd = 1.35 V | 100 | 67 (0.7 a sample) |
| `write` | sf_cold, 85 C, vdd = 1.35 V | 100 | 48 (0.5 a sample) |
| `write` | ss_cold, 0 C, vdd = 1.35 V | 100 | 53 (0.5 a sample) |
| `write` | ss_cold, 85 C, vdd = 1.35 V | 100 | 46 (0.5 a sample) |
| `write` | tt, 0 C, vdd = 1.35 V | 100 | 59 (0.6 a sample) |
| `write` | tt, 85 C, vdd = 1.35 V | 100 | 61 (0.6 a sample) |
| `yield` | ff_hot, vdd = 1.35 V | 1 | 176 |
| `yield` | ss_cold, vdd = 1.35 V | 1 | 204 |
| `core_refratio` (`signoff/core.toml`) | ff_hot | 1 | 21 |
| `core_refratio` (`signoff/core.toml`) | ss_cold | 1 | 23 |
| `core_refratio` (`signoff/core.toml`) | tt | 1 | 24 |

The whole of `.ci/run` took 133 min 29 s of wall time and 260.8 CPU minutes (user 255.7, system
5.0, from `time`). The run folders sum to 256 CPU minutes: `pattern_lv` 72.9, `sense` 61.6,
`pattern_fast` 43.8, `access_lv` 12.4, `lead_lv` 9.3, `write` 9.2, `march` 8.6, `lead_fast` 8.2,
`access_fast` 7.0, `yield` 6.3, `hold` 5.6, `model` 4.6, `leakage` 2.1, `energy` 1.7,
`core_refratio` 1.1, `logic_flow` 1.1 and `logic_bench` 0.6. The planted faults' reruns took 112 s
more, the tests 81 s, and the longest single run, `pattern_lv` at tt with vlv = 1.2 V, took 839 s.
The whole-macro runs (pattern, access, lead and the model's own) carry about three fifths of the
time.

| Machine | Commit | Wall time | CPU minutes | Status |
|---|---|---|---|---|
| eight cores, unpinned | 855270e | 46 min 9 s | 281 | green |
| two cores (`taskset -c 0,1`) | 36bed13 | 124.2 min | 242.7 | green, over the 100 minutes allowed |
| two cores (`taskset -c 0,1`) | e4a88f7 | 133.5 min | 260.8 | green, over the 100 minutes allowed |

Commit e4a88f7 took two levers that leave every figure as it was: ngspice gets transparent huge
pages (the Makefile exports `GLIBC_TUNABLES=glibc.malloc.hugetlb=1`), and the sense read ends
once both outputs have latched. A two-core run of 855270e, started earlier the same day, was cut
short when its machine restarted; against its first runs they took 13 % off a pattern run at tt
(`pattern_fast` 583 s to 509 s, `pattern_lv` 853 s to 735 s), and a sense sample at ss_cold,
1.35 V took 15.1 s against 18.2 s in the eight-core run. That is less than the lead benches, the
fast-library harness and the longer cycles added since 36bed13. The budget stands open in
`signoff/pending` (key `ci_cpu_budget`), and the levers tried are in the design failures.

## Files

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics |
| `spice/` | core, decoder, column, timing, control wrapper and the top `tickselect` |
| `rtl/` | the control `tickselect_ctrl`, its d_cosim wrapper and the control timing file `control_timing.svh` |
| `model/` | the real-number model, its pattern top and the typical parameters |
| `flow/` | the OpenROAD flow script of the control, its configuration, constraints and the hooks that fix `act`'s cells |
| `benches/` | ngspice decks of the energy and leakage runs, the stimulus writer, and the command benches, which write the whole-macro decks themselves |
| `margins/` | hold, write and sense margin measurement |
| `tests/` | pytest suite, the control's testbench in `tests/logic/`, inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `layout/` | Magic Tcl script of the drawn core and the script that plots it |
| `doc/` | datasheet and its plots (made by `doc/plots/`), design review table, design failures, crossings and the core plot |
