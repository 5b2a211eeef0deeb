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

Every transistor testbench gives the control 1.0 ns (fast mode) or 2.0 ns (low-voltage mode)
from CLK to its outputs, and clears `act` 0.15 ns after `done`. The control as routed by
`flow/run.py` is slower at the kit's slow libraries (ss, -40 C, 5 % derate): 2.57 ns at 1.60 V
and 5.17 ns at 1.35 V from CLK to its outputs, and 2.44 ns and 5.25 ns from `done` to `act`
falling. The design review ran the access decks at ss_cold with a copy of the harness carrying
the routed delays of a variant of the control that was tried and dropped (2.88 ns and 5.76 ns to
the outputs, 1.27 ns and 2.70 ns to clear `act`). They read in 5.67 ns at 1.62 V and 12.18 ns
at 1.35 V, and at 1.35 V every second access of the 12 ns cycle was lost, because `done` fell
after the next edge. The control kept is 0.3 to 0.6 ns faster to its outputs and 1.2 to 2.5 ns
slower to clear `act`, so with it at that corner the low-voltage cycle must be at least about
16 ns, and the 8 ns fast cycle has no margin left. Both are estimates from that run, not runs of
the control kept. The row `logic_setup_slow` is open for this reason. The kit has no slow
library at 0 C, the coldest temperature of the specification, and the -40 C libraries are
likely slower than the cells at 0 C.

A reset (RST_N low) that comes within one cycle of an access edge leaves the addressed word
undefined, because in the routed control the reset reaches `act` and the request outputs along
paths of different delay.

| Parameter | Fast mode | Low-voltage mode |
|---|---|---|
| tCYC, shortest cycle time, as the testbenches run it | 8 ns | 12 ns |
| tCYC with the routed control at ss_cold (estimate, see above) | 8 ns, no margin | about 16 ns |
| tAC, CLK rising to the last Q bit valid into 10 fF, limit | 6 ns | 20 ns |
| tAC, worst of the recorded runs (tt and ss_cold) | 4.05 ns (ss_cold, 1.62 V) | 8.80 ns (ss_cold, 1.35 V) |

## Operating conditions

| Mode | MODE | VDD | Temperature | Cycle time in the testbenches |
|---|---|---|---|---|
| fast | 0 | 1.62 to 1.98 V | 0 to 85 C | 8 ns |
| low-voltage | 1 | 1.35 to 1.5 V | 0 to 85 C | 12 ns |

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
all-1 words within about 1 % of the whole macro in both modes (bench `model`). It runs March C-,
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
only). Everything above them is the SPICE schematic with estimated wire loads. The access and
failure-rate runs were made on the files of commit 4020ad8, and the sense, hold and write runs on
those of commit 44629b8, whose cells, netlists and those three benches are the same.

![Read access time against supply](access_vs_supply.png)

The read access time against VDD comes from the `access_fast` bench at 1.62, 1.8 and 1.98 V
and the `access_lv` bench at 1.35, 1.4, 1.45 and 1.5 V, at tt (27 C) and ss_cold (0 C), each a
whole-macro run on the schematic with extracted leaf cells that reads the all-0 word 5 and the
all-1 word 10. The slowest reads are 4.05 ns in fast mode and 8.80 ns in low-voltage mode, both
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
Generated by doc/plots/rows.py from build/signoff/tickselect/report.json (signoff 1.6c, verdict OPEN), build/signoff/core/report.json (signoff 1.6c, verdict PASS).

| Row | Limit | Worst | Where | Run | Netlist | Status |
|---|---|---|---|---|---|---|
| `pattern_fast_typical` | at least 512 bits | 512 bits | tt | `pattern_fast` | schematic, extracted leaf cells | met |
| `pattern_lv_typical` | at least 512 bits | 512 bits | tt | `pattern_lv` | schematic, extracted leaf cells | met |
| `pattern_fast` | at least 512 bits | 512 bits | tt, worst of 5 values from 512 to 512 | `pattern_fast` | schematic, extracted leaf cells | met |
| `pattern_lv` | at least 512 bits | 512 bits | tt, worst of 5 values from 512 to 512 | `pattern_lv` | schematic, extracted leaf cells | met |
| `access_fast` | at most 6 ns | 4.0505 ns | ss_cold vdd=1.62, worst of 5 values from 3.1094 to 4.0505 | `access_fast` | schematic, extracted leaf cells | met |
| `access_lv` | at most 20 ns | 8.7955 ns | ss_cold vdd=1.35, worst of 5 values from 5.7843 to 8.7955 | `access_lv` | schematic, extracted leaf cells | met |
| `sense_margin_d0_mean` | at least 0 mV | 406.54 mV | ff_hot vdd=1.35, mean of 100 samples, worst of 2 values from 406.54 to 597.11 | `sense` | schematic, extracted leaf cells | met |
| `sense_margin_d0_spread` | at most 0.25 | 0.052587 | ff_hot vdd=1.35, sigma/mean of 100 samples, worst of 2 values from 0.052082 to 0.052587 | `sense` | schematic, extracted leaf cells | met |
| `sense_margin_d1_mean` | at least 0 mV | 340.53 mV | ff_hot vdd=1.35, mean of 100 samples, worst of 2 values from 340.53 to 436.45 | `sense` | schematic, extracted leaf cells | met |
| `sense_margin_d1_spread` | at most 0.25 | 0.056062 | ff_hot vdd=1.35, sigma/mean of 100 samples, worst of 2 values from 0.050691 to 0.056062 | `sense` | schematic, extracted leaf cells | met |
| `hold_margin_mean` | at least 0 mV | 355.59 mV | sf_cold temp=85 vdd=1.35, mean of 100 samples, worst of 5 values from 355.59 to 416.56 | `hold` | extracted leaf cell (bitcell8t) | met |
| `hold_margin_spread` | at most 0.25 | 0.045305 | sf_cold temp=85 vdd=1.35, sigma/mean of 100 samples, worst of 5 values from 0.023456 to 0.045305 | `hold` | extracted leaf cell (bitcell8t) | met |
| `write_margin_mean` | at least 0 mV | 241.27 mV | fs_hot temp=0 vdd=1.35, mean of 100 samples, worst of 10 values from 241.27 to 474.64 | `write` | extracted leaf cell (bitcell8t) | met |
| `write_margin_spread` | at most 0.25 | 0.11577 | fs_hot temp=0 vdd=1.35, sigma/mean of 100 samples, worst of 10 values from 0.057838 to 0.11577 | `write` | extracted leaf cell (bitcell8t) | met |
| `read_energy` | at most 8 pJ | 7.1977 pJ | tt | `energy` | schematic, extracted leaf cells | met |
| `array_leakage` | at most 1 nA | 2.9905 nA | tt temp=85 vdd=1.35 | `leakage` | schematic, extracted leaf cells | missed (stretch) |
| `checkerboard_1v2` | at least 512 bits | 512 bits | tt vlv=1.2 | `pattern_lv` | schematic, extracted leaf cells | met (stretch) |
| `model_fast` | at most 15 % | 0.996 % | tt | `model` | model | met |
| `model_lv` | at most 15 % | 0.309 % | tt | `model` | model | met |
| `logic_bench` | at most 0 | 0 | tt | `logic_bench` | logic | met |
| `logic_reset` | at most 0 | 0 | tt | `logic_bench` | logic | met |
| `logic_setup_slow` | at least 0 ns | -3.1743 ns | tt | `logic_flow` | logic | missed: missed: -3.17 ns, the routed control at ss_n40C_1v35 (12 ns cycle); it needs 2.57 ns from CLK to its outputs at ss_n40C_1v60 and 5.17 ns at 1v35 against the allowances of 1.0 ns and 2.0 ns that the transistor benches give it, and the kit's dfrtp_1 alone takes about 1.02 ns and 2.10 ns there with the 5% derate; three attempts in the design failures |
| `logic_hold_slow` | at least 0 ns | 0.2466 ns | tt | `logic_flow` | logic | met |
| `logic_setup_fast` | at least 0 ns | 0.1527 ns | tt | `logic_flow` | logic | met |
| `logic_hold_fast` | at least 0 ns | 0.1016 ns | tt | `logic_flow` | logic | met |
| `logic_route` | at most 0 | 0 | tt | `logic_flow` | logic | met |
| `wordline_peak_fast` | at most 10 % | 0.77826 % | ff_hot, worst of 5 values from 0.42582 to 0.77826 | `pattern_fast` | schematic, extracted leaf cells | met |
| `wordline_peak_lv` | at most 10 % | 0.77826 % | ff_hot, worst of 5 values from 0.42582 to 0.77826 | `pattern_lv` | schematic, extracted leaf cells | met |
| `q_hold_in_writes_fast` | at most 0 bits | 0 bits | tt, worst of 5 values from 0 to 0 | `pattern_fast` | schematic, extracted leaf cells | met |
| `q_hold_in_writes_lv` | at most 0 bits | 0 bits | tt, worst of 5 values from 0 to 0 | `pattern_lv` | schematic, extracted leaf cells | met |
| `replica_skew_fast` | at most 50 ps | 17.542 ps | sf_cold vdd=1.62, worst of 5 values from 13.125 to 17.542 | `access_fast` | schematic, extracted leaf cells | met |
| `replica_skew_lv` | at most 50 ps | 24.884 ps | sf_cold vdd=1.35, worst of 5 values from 15.906 to 24.884 | `access_lv` | schematic, extracted leaf cells | met |
| `sense_fast_margin_d0_mean` | at least 0 mV | 208.11 mV | ff_hot vdd=1.62, mean of 30 samples, worst of 2 values from 208.11 to 262.89 | `sense` | schematic, extracted leaf cells | met |
| `sense_fast_margin_d0_spread` | at most 0.25 | 0.10236 | ff_hot vdd=1.62, sigma/mean of 30 samples, worst of 2 values from 0.083634 to 0.10236 | `sense` | schematic, extracted leaf cells | met |
| `sense_fast_margin_d1_mean` | at least 0 mV | 183.1 mV | ff_hot vdd=1.62, mean of 30 samples, worst of 2 values from 183.1 to 246.25 | `sense` | schematic, extracted leaf cells | met |
| `sense_fast_margin_d1_spread` | at most 0.25 | 0.11497 | ff_hot vdd=1.62, sigma/mean of 30 samples, worst of 2 values from 0.076814 to 0.11497 | `sense` | schematic, extracted leaf cells | met |
| `replica_lv_slower` | at least 1.5 | 2.8908 | sf_cold vdd=1.35, worst of 5 values from 2.8908 to 4.0015 | `access_lv` | schematic, extracted leaf cells | met |
| `rblref_headroom` | at least 0 mV | 129.66 mV | ss_cold vdd=1.35 sample 39, worst of 200 values from 129.66 to 457.14 | `sense` | schematic, extracted leaf cells | met |
| `sense_nominal_d0` | at least 0 mV | 599.63 mV | ss_cold vdd=1.35 | `sense` | schematic, extracted leaf cells | met |
| `model_march_fast` | at most 0 bits | 0 bits | tt, worst of 5 values from 0 to 0 | `march` | model | met |
| `model_march_lv` | at most 0 bits | 0 bits | tt, worst of 5 values from 0 to 0 | `march` | model | met |
| `model_replica_lv_slower` | at least 1.5 | 4.8095 | tt | `march` | model | met |
| `lv_bit_failure` | at most -4.5 | -68.754 | ff_hot vdd=1.35, worst of 2 values from -76.357 to -68.754 | `yield` | model | met |
| `lv_array_failure` | at most -2 | -66.346 | ff_hot vdd=1.35, worst of 2 values from -73.949 to -66.346 | `yield` | model | met |
| `logic_act_lag_slow` | at least 0 ns | 0.2098 ns | tt | `logic_flow` | logic | met |
| `logic_act_lag_fast` | at least 0 ns | 0.0908 ns | tt | `logic_flow` | logic | met |
| `reference_over_bit` (`signoff/core.toml`) | 0.4 to 0.6 | 0.52521 | ff_hot, worst of 3 values from 0.51733 to 0.52521 | `core_refratio` | extracted | met |

Not met:

- `array_leakage` (stretch) is missed: 2.9905 nA against at most 1 nA at tt temp=85 vdd=1.35.
- `logic_setup_slow` is missed: -3.1743 ns against at least 0 ns at tt (open: missed: -3.17 ns, the routed control at ss_n40C_1v35 (12 ns cycle); it needs 2.57 ns from CLK to its outputs at ss_n40C_1v60 and 5.17 ns at 1v35 against the allowances of 1.0 ns and 2.0 ns that the transistor benches give it, and the kit's dfrtp_1 alone takes about 1.02 ns and 2.10 ns there with the 5% derate; three attempts in the design failures).
<!-- rows end -->
