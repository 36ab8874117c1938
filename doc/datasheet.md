# Numbr datasheet

Numbr is a 64-bit eFuse read macro in IHP SG13G2 on sg13_lv devices, for 1.08 to 1.32 V and
-40 to 125 C. At each release of power-down it reads 64 rsil fuses, one per clock cycle, into
the shadow register Q[63:0] and raises READY. A bit reads 1 (blown) when its read path (fuse,
select and column mux) is above the read threshold, nominally R_REF / 4 = 2 kohm. Intact fuses
are 500 ohm or less and blown fuses 5 kohm to 1 Gohm. Two margin modes read the same array
against a lower and a higher threshold, for the check after programming and at test.

Each figure gives its source and run. The source is the schematic (every block as
transistors, the drawn blocks (mirror core, clamp OTA, comparator) as their extracted layouts,
which hold wiring capacitance only, estimated wire loads elsewhere), the extracted layout, the model (model/numbr_model.sv under Icarus) or the flow (the sequencer
through the kit's ORFS flow and OpenSTA).

| run | what was run |
|---|---|
| P3 | clean-clone `.ci/run` of commit 5a27834: `make check`, with `signoff run` of every configuration in signoff/ |
| R4 | the whole margin reads of `make review-margin` (benches/review.toml) on the same tree |
| S4 | `signoff sim` and hand runs of the load-current stage (design notes) |
| L | clean-clone `.ci/run` of commit 1e15372, before the load-current stage |
| S3 | `signoff sim` and hand runs of the margin stage (design notes) |
| G | clean-clone `.ci/run` of commit 16f51f1, before the OTA was resized and the OTA and comparator were drawn |
| Y | `make yield` on commit 311479b (the uncommitted changes were comments, tests and the report's wording) |
| S2 | `signoff sim` runs while the OTA and comparator were resized, before they were drawn |

Corners are tt, ss_cold, ff_hot, sf_cold and fs_hot, as the locked limits define them. CLK is
48 ns low and 52 ns high with 200 ps edges in every bench.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | analog supply, through the macro's own PMOS header to VDDA |
| VDDD | supply | equal to VDD | the sequencer's supply |
| VSS | supply | 0 | ground of both |
| CLK | in | VDDD | 10 MHz clock, low phase at least 48 ns, high phase at least 50 ns |
| PD | in | VDDD | 1 = power-down, asynchronous; the load starts on its release |
| MR[1:0] | in | VDDD | read mode of the next load: 00 and 11 normal, 01 margin-low, 10 margin-high |
| VREF | in | 0.2 V | read reference from the chip (the benches drive it through 1 kohm) |
| Q[63:0] | out | VDDD | shadow register, Q[k] = fuse k (1 = blown), valid while READY is high |
| READY | out | VDDD | 1 = all 64 bits loaded, low from PD high until the end of the next load |

PD must be held high until VDD and VDDD are both valid. It clears READY, Q and every
sequencer flop at once, with or without a clock, and turns the read path off. Fuse k sits in
row k/4 and column k%4 of the array. The product netlist `numbr` holds its own bank of 64
rsil fuses; `numbr_analog` brings the fuse sites out as FS[63:0] for the benches.

| MR[1:0] | mode | reference | R_TH (nominal) | use |
|---|---|---|---|---|
| 00, 11 | normal | R_REF | 2 kohm | every load |
| 01 | margin-low | R_REF in parallel with R_ML (16 k) | 1.33 kohm | intact fuses read 0 with margin |
| 10 | margin-high | R_REF + R_MH (8 k) | 4 kohm | blown fuses read 1 with margin |

MR is taken once per load, on the second falling edge of CLK after PD falls, and the mode
holds until PD rises again, so a change of MR during a load has no effect on it. MR may
change at any time while PD is high; it must be steady from 20 ns after the rising edge
before that second falling edge until the edge has passed (the sequencer's SDC).

## Timing

One bit is read per 100 ns cycle, the column the fastest address bit. On each falling edge
the sequencer captures the last decision and applies the next address. The old column turns
off at once and the new one turns on after a gap made by the column drivers, in which the
clamp gate and every bit line are pulled to VSS. The comparator strobes on the rising edge,
so the 48 ns low phase must hold the gap and the settling of the sense node. After PD falls
the sequencer takes two synchroniser cycles (taking MR on the second), turns the header and
bias on, waits 5 cycles with every column off, reads 64 bits and raises READY on the 72nd
falling edge. The wait is the fewest whole cycles that leave at least twice the slowest bias
settling of any mode.

| parameter | min | typ (tt) | max | unit | source, run |
|---|---|---|---|---|---|
| PD falling to READY rising (64 bits), every mode | 7.1998 | 7.1998 | 7.1999 | us | schematic, P3 read; the load bench in both margin modes at tt (S4) (limit 10, stretch 8) |
| MR valid before the second falling edge after PD falls | 30 | | | ns | flow SDC (input delay 20 ns after the rising edge) |
| column gap | 5.710 (ff_hot) | 7.280 | 10.477 (ss_cold) | ns | schematic, P3 read (project rows 5 to 13 ns) |
| end of the gap to the strobe | 37.108 (ss_cold) | 40.315 | 42.011 (ff_hot) | ns | schematic, P3 read (project row 35 ns) |
| bias settling after EN, to 1 mV on RBL, normal mode | 100.4 (ff_hot) | 138.5 | 183.4 (ss_cold) | ns | schematic, P3 threshold (settle.sp) |
| the same, slowest corner (ss_cold) in each mode: normal, margin-low, margin-high | | | 179.5, 206.2, 179.4 | ns | every block as its schematic, S4 (settle.sp through benches/review.toml, path at the mode's nominal threshold) |
| comparator strobe to SA_Q | 0.50 (ff_hot) | 0.80 | 2.24 (ss_cold) | ns | on the comparator's schematic before it was drawn (S2). The drawn comparator is slower, and in the read a blown bit after an intact one is slower still (SN's input is off and PG is lifted). Both exceed 5 ns at ss_cold. SA_Q is captured 50 ns after the strobe. |
| PD rising to READY falling, during or after a load | 0.236 (tt) | 0.236 | 0.415 (ss_cold) | ns | schematic, P3 read_b (project row 20 ns) |
| highest V(SA_Q) in power-down, from 100 ns after PD rises | | 0.00 | 0.01 (ff_hot) | mV | schematic, P3 read_b (project row 50 mV) |
| CLK falling to the last WL or COL change | 0.718 (fast) | | 1.695 (slow) | ns | flow, P3 flow (OpenSTA, 5 % derate) |

## Read threshold

| corner | strobed, intact bit before | strobed, open bit before | static | model | model error |
|---|---|---|---|---|---|
| tt | 1985.8 | 1985.7 | 1981.6 | 1984.4 | 0.070 % |
| ss_cold | 2170.7 | 2170.8 | 2158.7 | 2160.7 | 0.464 % |
| ff_hot | 1823.9 | 1823.9 | 1820.3 | 1819.1 | 0.266 % |
| sf_cold | 1773.3 | 1773.5 | 1770.5 | 1773.1 | 0.027 % |
| fs_hot | 2242.2 | 2233.0 | 2221.2 | 2220.8 | 0.957 % |

Thresholds are in ohm, as path resistance (fuse, select and mux), from P3 threshold. The
strobed and static figures are the schematic with the drawn blocks extracted (limits 1400 to 2800
ohm), and the model column is the model at each corner's block parameters (limit 5 %). With the
60 kohm SN-to-PG resistor the strobed thresholds lie 0.17 to 0.95 % above the static ones,
against 0.56 to 1.32 % with 30 kohm (L).

### Margin modes

| corner | normal, static | margin-low, static | margin-low, fuse's share | margin-high, static | low ratio | high ratio | model error, low / high |
|---|---|---|---|---|---|---|---|
| tt | 1981.6 | 1322.1 | 1059.7 | 3953.1 | 1.4988 | 1.9950 | 0.091 / 0.296 % |
| ss_cold | 2158.7 | 1441.2 | 1058.2 | 4305.8 | 1.4979 | 1.9946 | 0.058 / 0.196 % |
| ff_hot | 1820.3 | 1214.8 | 962.8 | 3625.4 | 1.4985 | 1.9917 | 0.044 / 0.138 % |
| sf_cold | 1770.5 | 1182.3 | 825.5 | 3529.8 | 1.4976 | 1.9936 | 0.080 / 0.303 % |
| fs_hot | 2221.2 | 1482.6 | 1117.8 | 4425.2 | 1.4982 | 1.9922 | 0.017 / 0.023 % |

Static thresholds in ohm as path resistance, the fuse's share as the fuse alone (the path less
select and mux), from P3 threshold_margin; the model errors from P3 threshold. Project rows:
margin-low's fuse share at least 700 ohm, margin-high's threshold at most 5 kohm, ratios 1.35
to 1.65 and 1.8 to 2.2, the model within 5 %. In margin_decisions (P3) every one of the twelve
strobed decisions a corner is right in both modes (500 ohm and 5 kohm fuses after an intact
and after an open bit, paths at 0.8 and 1.2 of the mode's threshold), with at least 82.0 mV
between SN and PG at the strobe (fs_hot). Whole reads of the margin pattern read 0 bit errors
in margin-low at tt and sf_cold and in margin-high at tt and fs_hot (R4).
With the 30 kohm resistor the strobed threshold of margin-high lay about 5 % below its static
one at fs_hot (clamp_step, S3), which makes the screen a little more lenient to blown fuses;
that bench was not run again with 60 kohm.

| parameter | min | typ | max | unit | source, run |
|---|---|---|---|---|---|
| static threshold in mismatch, 30 samples at tt | 1920.7 | sigma 1.274 % | 2029.5 | ohm | schematic, P3 threshold_static (project rows 2 %, stretch 1.5 %) |
| strobed against static threshold | 0.169 (sf_cold) | 0.214 | 0.947 (fs_hot) | % | schematic, P3 threshold (project row 2 %) |
| mirror ratio OUT / REF at tt | | 3.99993 | | | extracted, P3 mirror (limit 4.00 within 0.5 %) |
| mirror ratio sigma / mean, 30 samples at tt | | 0.239 | | % | extracted, P3 mirror (limit 1.5, stretch 0.75) |
| read clamp offset at 130 uA, sigma of 30 samples | | 1.559 (mean -3.44) | | mV | schematic, P3 clamp_offset (stretch 2 mV) |
| replica clamp offset at 32.5 uA, sigma of 30 samples | | 1.806 (mean -3.91) | | mV | schematic, P3 clamp_offset (stretch 2 mV) |
| comparator offset, sigma of 30 samples, SN as 11.7 kohm | | 3.958 (mean 2.10) | | mV | schematic, P3 cmp_offset, bisected to 0.31 mV (stretch 3 mV, missed) |
| R_TH of the worst mismatch draw, all corners | 1570 (sf_cold) | 1767 to 2184 | 2442 (fs_hot) | ohm | model, Y (draws of G, before the OTA was resized) |
| bit errors, 31 draws x 134 paths x 5 corners | | 0 | | | model, Y |

The yield sweep (doc/yield.md) finds no bit error for any specified fuse at any corner. Its
worst draw leaves a factor of 2.05 between the highest R_TH and 5 kohm (fs_hot), and 3.14
between 500 ohm and the lowest R_TH (sf_cold).

## Currents

| parameter | value | unit | condition | source, run |
|---|---|---|---|---|
| supply current while loading, VDD and VDDD (row 5) | 304.07 | uA | tt, 1.2 V, 27 C, mean from PD falling to READY, fuses intact, normal mode | the two parts below, P3 load (limit 320) |
| the VDD part | 273.09 | uA | the same | schematic, P3 load (idd_vdd_ua) |
| the VDDD part | 30.98 | uA | the same load on the routed sequencer, typical Liberty (1.2 V, 25 C) | flow netlist in Icarus and OpenSTA, P3 load (idd_vddd_ua) |
| the same, margin-low | 352.01 (VDD 321.02, VDDD 30.99) | uA | tt, the load bench with mr = 1; VDDA drop 29.35 mV | schematic and flow netlist, S4 load (`--at mr=1`) |
| the same, margin-high | 255.75 (VDD 224.76, VDDD 30.99) | uA | tt, the load bench with mr = 2; VDDA drop 24.12 mV | schematic and flow netlist, S4 load (`--at mr=2`) |
| read-path current at the threshold (fuse path, SN's mirror share less the bleed) | 100, 150, 50 | uA | normal, margin-low, margin-high, nominal: 4 VREF / R of the mode | design |
| analog supply current in power-down | 177.72 | nA | ff_hot, header gate at VDD, every mode | schematic, P3 pd (limit 200) |
| VDDA drop while loading | 26.76 | mV | tt, peaks included | schematic, P3 load (project row 30 mV) |
| VDDD current idle, clock running | 2.85 | uA | typical Liberty, PD low after the load, from a dump of the routed netlist | flow, P3 flow (project row 5 uA) |
| model's I_LOAD and I_PD | 273.1 uA and 177.7 nA | | the load bench's VDD part at tt and the pd bench at ff_hot, as the model's defaults; the model has no VDDD | model parameters from S4 and P3 |

The 320 uA of row 5 and the 30 mV header budget hold for the normal load, the one after every
power-down. A margin-low read, made at test, draws 352.01 uA at tt, 32 uA over row 5's figure,
and drops VDDA by 29.35 mV; no row covers the margin modes' supply current.

Both VDDD figures come from the routed netlist's own switching, dumped in a gate-level run with
the flow's typical delays and read by OpenSTA: one load with every fuse intact (SA_Q low), and
100 idle cycles after a load. Every flop of the sequencer but the two-flop synchroniser sits
behind a gated-clock cell, and only the counter and the column selects take every edge of a
load; the shadow register takes one word of eight bits at a time. Before these gates and the
60 kohm SN-to-PG resistor the same benches gave 383.23 uA (VDD 303.82, VDDD 79.41, S4). No
transistor-level run of the sequencer's cells was made here.

## Area

| part | area | source |
|---|---|---|
| mirror core (7 x 7 units, R_REF, R_ML, R_MH, rings) | 3240.9 um^2 | extracted layout, P3 mirror (mirror_core.area_um2) |
| clamp OTA, one of two (ota5t) | 2757.2 um^2 | extracted layout, P3 ota5t |
| comparator | 1359.4 um^2 | extracted layout, P3 comparator |
| sequencer, cells (with its eleven gated-clock cells) | 11555.9 um^2 | flow, P3 flow |
| sequencer, core | 16166.3 um^2 (die 170 x 170 um with its power ring) | flow, P3 flow |
| other analog blocks (array, mux, clamp, header, margin_sw) | not drawn | no new estimate: the earlier one (about 11500 um^2 for every undrawn block, device footprints doubled for wiring) held the OTA and comparator and predates the larger header and bleeds |

## Plots

![read threshold over corners](plots/threshold.png)

![wake and first bits at tt](plots/read_tt.png)

![fuse node extremes at ff_hot](plots/fs_ff_hot.png)

![mirror ratio in mismatch](plots/mirror_ratio.png)

![model yield against blown-fuse resistance](plots/yield.png)

![mirror core layout](plots/mirror_core.png)

![clamp OTA layout](plots/ota5t.png)

![comparator layout](plots/comparator.png)

The threshold, read and mirror plots are drawn by doc/plots/make_plots.py from P3's run
folders (schematic, drawn blocks extracted), the yield plot by benches/model_yield.py from Y
(model), and the layouts by layout/plot_layout.py from the built GDS.
