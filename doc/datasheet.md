# tickselect datasheet

tickselect is a static RAM hard macro of 256 bits, organised as 16 words of 16 bits, in SKY130. It
holds the retained working data of an ultra-low-power microcontroller for normally-off sensor
nodes. The bit cell is an 8T cell whose separate read stack leaves the stored data undisturbed by
a read. Every read bitline is compared with a single reference bitline shared by all sixteen
columns, which half-current reference cells on the selected row discharge at half the rate of a
conducting cell. A replica bitline sets the moment the sense amplifiers fire. The MODE pin selects
fast mode (1.62 to 1.98 V) or low-voltage mode (1.35 to 1.5 V). In low-voltage mode two replica
cells conduct instead of ten, which lets the bitlines develop a larger swing before sensing at
the supplies where variation matters most.

## Pins

| Pin | Direction | Width | Function |
|---|---|---|---|
| CLK | in | 1 | a rising edge starts an access while CE is high |
| RST_N | in | 1 | asynchronous reset of the control, active low |
| CE | in | 1 | chip enable, sampled at the rising CLK edge |
| WE | in | 1 | 1 writes D into word A, 0 reads word A onto Q |
| A | in | 4 | word address |
| D | in | 16 | write data |
| MODE | in | 1 | 0 selects fast mode, 1 low-voltage mode, sampled with CE |
| Q | out | 16 | read data, held until the next read |
| VDD | supply | | periphery |
| VDDA | supply | | bit cell, reference and replica columns, read-bitline precharge |
| VDDL | supply | | control logic |
| VSS | supply | | ground |

## Operation

An access starts at a rising CLK edge with CE high. The control registers WE, A, D and MODE at
that edge. In a read (WE low) the addressed word appears on Q within the access time tAC, and Q
then holds its value through later writes and idle cycles until the next read. In a write (WE
high) D is written into word A and Q does not change. Q is unknown until the first read after
power-up. Each access ends inside the macro when its `done` signal falls, and that must happen
before the next rising CLK edge, which sets the shortest cycle tCYC.

```
                  read A0             write A1            idle
                  _________           _________           _________
CLK      ________|         |_________|         |_________|         |_______
            ___________________________________
CE       __/                                   \___________________________
         __ _______________ ___________________ ___________________________
WE       xxX______ 0 ______X________ 1 ________Xxxxxxxxxxxxxxxxxxxxxxxxxxxx
         __ _______________ ___________________ ___________________________
A[3:0]   xxX_____ A0 ______X_______ A1 ________Xxxxxxxxxxxxxxxxxxxxxxxxxxxx
         __________________ ___________________ ___________________________
D[15:0]  xxxxxxxxxxxxxxxxxxX_______ D1 ________Xxxxxxxxxxxxxxxxxxxxxxxxxxxx
         _________________ ________________________________________________
Q[15:0]  xxxxxxxxxxxxxxxxxX_______ word A0, held through the write ________
                 |                   |                   |
                 |<-tAC-->|
                 |<----- tCYC ------>|
```

In the diagram x marks a don't-care input or an unknown output. The testbenches change CE, WE,
MODE, A and D at the falling CLK edge, half a cycle ahead of the rising edge that samples them,
and every figure below was taken that way.

Every transistor testbench gives the control the routed control's own delays, each path on its
own, at the Liberty library that matches the corner's process (5 % derate). At ff_hot these are
the fast libraries (ff, -40 C): 0.59 ns and 0.89 ns from CLK to `act`, 0.67 ns and 1.01 ns to
the other control outputs, and 0.44 ns and 0.65 ns from `done` to `act` falling (fast and
low-voltage mode). At every other corner they are the slow libraries (ss, -40 C) with a margin
of at least 50 ps or 3 %: 1.94 ns and 4.01 ns to `act`, 2.20 ns and 4.57 ns to the other
outputs, and 1.49 ns and 3.15 ns to `act` falling. The control may raise `act` ahead of the
address, and the decoder's lag line covers that lead. The shortest cycle is the loop from CLK to
`done` falling at ss_cold with at least 10 % to spare. The kit has no slow library at 0 C, the
coldest temperature of the specification, and the -40 C libraries are likely slower than the
cells at 0 C.

A reset (RST_N low) that comes within one cycle of an access edge leaves the addressed word
undefined, because in the routed control the reset reaches `act` and the request outputs along
paths of different delay.

| Parameter | Fast mode | Low-voltage mode |
|---|---|---|
| tCYC, shortest cycle time | 9.91 ns | 19.03 ns |
| Loop, CLK to `done` falling, at ss_cold | 8.96 ns | 17.31 ns |
| `done` falling to the next CLK edge at tCYC, least over the corners | 0.95 ns (ss_cold) | 1.00 ns (ss_cold) |
| tAC, CLK rising to the last Q bit valid into 10 fF, limit | 6 ns | 20 ns |
| tAC, worst over the corners at the lowest supply of the mode | 5.56 ns (ss_cold, 1.62 V) | 11.76 ns (ss_cold, 1.35 V) |
| tAC, best over the corners at the lowest supply of the mode | 3.09 ns (ff_hot, 1.62 V, fast libraries' control) | 5.29 ns (ff_hot, 1.35 V, fast libraries' control) |

Every figure in the table comes from the clean-clone CI run of 855270e, on the schematic with
extracted leaf cells. The loop is the latest fall of `done` over the accesses of `pattern_fast`
(1.62 V) and of `pattern_lv` (1.35 V) at ss_cold. The cycles were set at 1.1 times the loops of
`signoff sim` runs before that commit (9.006 ns and 17.297 ns, taken at the older cycles), and
at its own cycle the low-voltage cycle is 1.099 times its loop. The fast-mode rows of the
least time before the next edge come from `pattern_fast`, the low-voltage ones from `pattern_lv`.
The tAC rows come from `access_fast` and `access_lv`, and the best figures are at ff_hot, where
the testbenches run the control on the fast libraries' delays.

## Operating conditions

| Mode | MODE | VDD | Temperature | Cycle time in the testbenches |
|---|---|---|---|---|
| fast | 0 | 1.62 to 1.98 V | 0 to 85 C | 9.91 ns |
| low-voltage | 1 | 1.35 to 1.5 V | 0 to 85 C | 19.03 ns |

The testbenches hold VDD, VDDA and VDDL at the same voltage, and no run takes them apart. The
MCU changes the supply only while the macro is idle, and it sets MODE to 1 before VDD leaves the
fast range. The `pattern_lv` testbench covers this sequence: it writes the array in fast mode,
sets MODE to 1, ramps the supply into the low-voltage range with the clock stopped, and reads
the data back in low-voltage mode. No run ramps the supply back up.

The macro contains no feedback amplifier and no self-biased block, so no stability or start-up
run applies to it.

## Model and read failure rate

`model/tickselect.sv` is a real-number model of the macro around the control RTL, with its
parameters measured by block runs at each corner (see the README). At tt it reads the all-0 and
all-1 words within 0.73 % (fast mode) and 0.14 % (low-voltage mode) of the whole macro (bench
`model`, clean-clone CI run of 3ead45e). It runs March C-,
the checkerboard and its inverse over the full array in both modes at every corner (bench
`march`).

![Read failure rate against supply](failure_vs_supply.png)

The read failure rate is extrapolated by the model from the mean and sigma of the sense margin
over twelve mismatch samples of the sense slice (bench `yield`, seeds 1 to 12), at ss_cold in
low-voltage mode from 1.35 to 1.5 V (run `yield_ss_cold`, schematic with extracted leaf cells).
The worse data value sets the rate of a bit, and an array read fails if any of its 256 bits
does. Twelve samples cover about 1.4 sigma, and the tail lies 17 to 19 sigma beyond that, so the
rate holds only as far as the margin stays Gaussian there. It shows how far the margin sits from
0, and is no measured failure rate.

## Characterisation

The plots below were made by `doc/plots/plot.py` from runs recorded by `doc/plots/record.py`
with `signoff sim` into `build/datasheet/`. Every run simulates the bit cell, and the reference
and replica cells where the bench holds them, as extracted from the drawn layout (capacitance
only). Everything above them is the SPICE schematic with estimated wire loads. The access runs
were made on the files of commit 3ead45e, with the control on its routed timing before the
margin and the fast-library harness of commit 855270e, and were not run again. The
failure-rate runs were made on the files of commit 4020ad8, and the sense, hold and write runs on
those of commit 44629b8, whose cells, netlists and those three benches are the same. The
failure-rate and sense runs are of the slice before its control stand-in took the routed
delays and were not run again, so their figures differ from the rows above (for example
`lv_bit_failure`).

![Read access time against supply](access_vs_supply.png)

The read access time against VDD comes from the `access_fast` bench at 1.62, 1.8 and 1.98 V
and the `access_lv` bench at 1.35, 1.4, 1.45 and 1.5 V, at tt (27 C) and ss_cold (0 C), each a
whole-macro run on the schematic with extracted leaf cells that reads the all-0 word 5 and the
all-1 word 10. The slowest reads are 5.46 ns in fast mode and 11.58 ns in low-voltage mode, both
at ss_cold and the lowest supply of the mode (runs `access_fast_tt`, `access_fast_ss_cold`,
`access_lv_tt` and `access_lv_ss_cold`). The other three corners are judged at the lowest supply
in the specification rows.

![Sense margin histogram](sense_margin_hist.png)

The sense margin is the sampled bitline differential at sense enable less the offset of the
same sample's amplifier, from the `sense` bench (a slice of the macro through its decoder and
timing netlists) at 1.35 V in low-voltage mode with 100 mismatch samples at each of ss_cold and
ff_hot, on the schematic with extracted leaf cells (runs `sense_ss_cold` and `sense_ff_hot`).
The means are 597 mV (sigma 31 mV) reading a 0 and 436 mV (sigma 22 mV) reading a 1 at ss_cold,
and 407 mV (sigma 21 mV) and 341 mV (sigma 19 mV) at ff_hot. The least sample is 290 mV, reading
a 1 at ff_hot.

![Hold butterfly](butterfly.png)

The hold butterfly comes from the `hold` bench at tt, 85 C and 1.35 V without mismatch, on the
extracted bit cell with its word lines low and its feedback loop opened (run `hold_tt`). Each
state is judged in its own sweep with the write bitline on its 1 side at 0 V, and the two sweeps
lie on top of each other. The largest square is 566 mV in both lobes.

![Write margin](write_margin.png)

The write margin comes from the `write` bench at tt, 27 C and 1.35 V without mismatch, on the
extracted bit cell (run `write_tt`). The write word line is ramped from 0 to 1.65 V over 10 us
while the write bitlines drive a 0 into Q and then into QB. The cell flips at 0.888 V and
0.889 V on the word line, which leaves write margins of 462 mV and 461 mV below VDD.

## Specification rows

The table is written by `make datasheet-rows` from the sign-off reports of
`signoff/tickselect.toml` and `signoff/core.toml` that `make signoff` left in the clean-clone CI
run of commit 77dff42. "Worst" is the worst value over the corners and samples that the row
asks for, and "Where" names that corner. The logic rows run once and show tt, although no
transistor corner bears on them. The status of an open row repeats the reason that
`signoff/pending` gave in that run.

<!-- rows: written by doc/plots/rows.py -->
Generated by doc/plots/rows.py from build/signoff/tickselect/report.json (signoff 1.6c, verdict PASS), build/signoff/core/report.json (signoff 1.6c, verdict PASS).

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

Not met:

- `array_leakage` (stretch) is missed: 3.0371 nA against at most 1 nA at tt temp=85 vdd=1.35.
<!-- rows end -->
