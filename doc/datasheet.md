# Numbr datasheet

64-bit eFuse read macro, IHP SG13G2, sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C. At each
release of power-down it reads 64 rsil fuses one per clock cycle into the shadow register
Q[63:0] and raises READY. A bit reads 1 (blown) when its read path (fuse + select + column
mux) is above the read threshold, nominally R_REF / 4 = 2 kohm.

Every figure names its source (model, schematic or extracted layout) and the run that made it.
The mirror core is drawn: figures of runs made since then simulate its extraction with the
other blocks as schematics ("schematic, core extracted"). No figure comes from the model yet.

## Pins

| pin | dir | level | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | analog supply, through the macro's own PMOS header to VDDA |
| VDDD | supply | equal to VDD | the sequencer's supply |
| VSS | supply | 0 | ground of both |
| CLK | in | VDDD | 10 MHz clock. Low phase at least 48 ns (each bit's column gap, at most 13 ns, and its 35 ns of settling fit inside it; the strobe is the rising edge). High phase at least 50 ns (the comparator decides and its latch is captured 50 ns from either strobe edge). |
| PD | in | VDDD | 1 = power-down, asynchronous: clears READY, Q and every sequencer flop at once, with or without a clock, and turns the read path off. **PD must be held high until VDD and VDDD are both valid**; the load starts on its release. |
| VREF | in | 0.2 V | read reference from the chip (the benches drive it through 1 kohm); it cancels out of the threshold to first order |
| Q[63:0] | out | VDDD | shadow register, Q[k] = fuse k (1 = blown); valid while READY is high |
| READY | out | VDDD | 1 = all 64 bits loaded; low from PD high until the end of the next load |

Fuse k sits in row k/4 and column k%4 of the array. The product netlist `numbr` holds its own
bank of 64 rsil fuses at drawn size; `numbr_analog` brings the fuse sites out as FS[63:0] for
the benches.

## Timing

One bit per 100 ns clock cycle, the column the fastest address bit. On each falling edge the
sequencer captures the last decision and applies the next address; the old column turns off at
once and the new one turns on after a gap of 5 to 13 ns made by the column drivers (an rppd and
cmim delay), in which the clamp gate and every bit line are pulled to VSS. The comparator
strobes on the rising edge. Wake: two synchroniser cycles, header and bias on, 10 cycles of
bias settling with every column off, 64 bits, READY: 77 falling edges after PD falls (the
sequencer's Icarus bench tb/numbr_seq_tb.sv in `make test`, PD released at several phases of
CLK), 7.70 us on transistors (read, F, schematic with the core extracted).

F is the clean-clone CI run of commit 4c2b7f2 (`signoff run` of signoff/numbr.toml and
signoff/mirror.toml), schematic with the mirror core extracted; F0 is the previous full run,
schematic only, kept where no later run repeats the figure; S is `signoff sim
signoff/numbr.toml BENCH --corner C` (S0 before the core was drawn); R is `signoff sim
benches/review.toml BENCH --corner C` (schematic). Corners tt, ss_cold, ff_hot, sf_cold,
fs_hot; CLK 48 ns low, 52 ns high, 200 ps edges.

| parameter | min | typ (tt) | max | unit | run |
|---|---|---|---|---|---|
| PD falling to READY rising (64 bits) | 7.6998 | 7.6998 | 7.6999 | us | F, read (limit 10, stretch 8) |
| column gap (break before make) | 5.675 (ff_hot) | 7.241 | 10.51 (ss_cold) | ns | F, read |
| settling from the end of the gap to the strobe | 37.09 (ss_cold) | 40.285 | 41.929 | ns | F, read (budget 35) |
| comparator strobe to SA_Q | 0.50 (ff_hot) | 0.82 | 2.32 (ss_cold) | ns | R, comparator |
| PD rising to READY falling, during or after a load | 0.263 (ss_cold) | 0.642 | 0.642 (tt) | ns | F, read_b (project row 20 ns) |
| PD rising to READY falling, CLK stopped | 0.209 | 0.262 | 0.263 | ns | R, seq_cosim (sequencer alone) |
| read threshold R_TH (strobed) | 1755.9 (sf_cold) | 1963.5 to 1970.9 | 2244.4 (fs_hot) | ohm | F, threshold (limit 1400 to 2800) |
| static read threshold (V(SN) = V(PG)) | 1764.8 (sf_cold) | 1976.5 | 2215.6 (fs_hot) | ohm | F, threshold |
| static threshold in mismatch, 30 samples | 1839.5 | sigma 3.33 % | 2092.3 | ohm | F, threshold_static (tt) |
| strobed against static threshold | 0.028 (ff_hot) | 0.662 | 1.299 (fs_hot) | % | F, threshold |
| peak \|V(FS)\| of any fuse during a read | 0.2183 (ss_cold) | 0.2283 | 0.2491 (ff_hot) | V | F, read (limit 0.3) |
| same, with PD raised mid-bit and after the load | 0.2182 (ss_cold) | 0.2283 | 0.2491 (ff_hot) | V | F, read_b |
| read loop phase margin, 2 k to 1 Gohm | 62.20 (tt, 1 G) | 62.20 to 85.86 | 89.36 | deg | F, stab_read |
| replica loop phase margin | 89.00 (sf_cold) | 89.20 | 91.71 | deg | F, stab_replica |

## Currents

| parameter | value | unit | condition | run |
|---|---|---|---|---|
| supply current while loading, mean from PD falling to READY | 273.22 | uA | tt, 1.2 V, 27 C, all fuses intact, product netlist | F, load (limit 320) |
| same | 200.72 | uA | ss_cold, 1.08 V, -40 C | S0, load |
| supply current in power-down | 171.98 | nA | ff_hot, 1.32 V, 125 C, settled transient | F, pd (limit 200) |
| VDDA drop while loading, peaks included | 29.25 | mV | ss_cold | S0, load (design budget 30) |
| same | 36.65 | mV | tt | F, load |
| mirror ratio (OUT / REF) | 3.99993 | - | tt, OUT held at V(PG), core extracted | F, mirror |
| mirror ratio sigma / mean | 0.265 | % | tt, 30 fixed-seed mismatch samples, core extracted | F, mirror (limit 1.5, stretch 0.75) |

## Area

| part | area | source |
|---|---|---|
| mirror core (7 x 7 units, R_REF, rings) | 2804.6 um^2 | extracted layout: mirror_core.area_um2 of `signoff run signoff/mirror.toml` (F) |
| rest of the macro | not given | the other blocks are not drawn and the sequencer's flow is not built |

![mirror core](plots/mirror_core.png)
