# Numbr

Numbr is a 64-bit eFuse read macro on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to
125 C). At each release of power-down it reloads a pressure sensor's trim words: it reads 64
rsil fuses, one per 100 ns clock cycle, into the shadow register Q[63:0] and raises READY,
within 10 us of PD falling. A bit reads 1 (blown) when its read path (fuse + select + column
mux) is above the read threshold, nominally R_REF / 4 = 2 kohm.

Every block is a hand-written SPICE subcircuit and the sequencer is synthesisable
SystemVerilog, run under ngspice's d_cosim (Icarus) in the whole-circuit benches. Three of the
eight blocks are drawn, each by one short klayout.db script: the core (the 1:4 mirror with its
reference resistor, layout/mirror_core.py), the clamp OTA (layout/ota5t.py) and the
comparator (layout/comparator.py). Each passes DRC and LVS, and every bench of the macro
simulates their extraction, which holds wiring capacitance only; the other blocks are
schematics with estimated wire loads. A SystemVerilog real-number model (model/numbr_model.sv) runs the
same sequencer around the read path's threshold equations, with its parameters taken from
short block runs at each corner, and the sequencer goes through the kit's stock OpenROAD flow
(flow/).

## Block diagram

    VDD --[header: PMOS + bias-enable switches]-- VDDA        VDDD -- sequencer (rtl/numbr_seq.sv)
                                                                 CLK, PD -> HDR_N, EN, WL[15:0], COL[3:0], SA_CLK
                                                                 SA_Q -> Q[63:0], READY
    FS[k] --fuse-- VSS ; keeper NMOS FS[k] -> VSS while its row is off
      |
    select NMOS (WL[r]) -- BL[c] --TG (COL[c]), BL pull-down when off-- RBL -- bleed 30 uA
    RBL  -- read clamp:    ota5t -> VGM -> CG NMOS (8 fingers) -- SN <-- mirror OUT (20 units)
    RTOP -- 8 kohm rppd -- VSS
    RTOP -- replica clamp: ota5t -> VGR -> CG NMOS (2 fingers) -- PG <-- mirror REF (5 units, diode)
    DIS = NOR(COL): in every column gap VGM is held at a diode level and every BL at VSS
    comparator: PMOS-input StrongARM, SN against PG, strobed by SA_CLK -> NOR SR latch -> SA_Q
                (SA_Q low while EN is low, held at VSS by the header gate HG)

| cell (cells/) | block |
|---|---|
| fuse_bank | 64 rsil links at drawn size (product netlist `numbr` only) |
| fuse_array | 64 selects, a keeper per site, 16 word-line drivers |
| col_mux | 4 transmission gates, break-before-make drivers (5 to 13 ns gap), BL pull-downs, DIS |
| ota5t | NMOS-input 5-transistor OTA behind two matched PMOS source followers (both clamps); drawn (layout/ota5t.py) |
| clamp | both common-gate devices (4:1), bleeds (4:1), the gap hold of VGM, SN-PG resistor, bias |
| mirror_core | 7 x 7 PMOS units (5 REF, 20 OUT, 24 dummies), the 8 kohm rppd R_REF; drawn (layout/mirror_core.py) |
| comparator | PMOS-input StrongARM with kick-back cancellation, NOR SR latch, SA_Q held low while the bias or the header is off; drawn (layout/comparator.py) |
| header | PMOS header VDD -> VDDA with its gate HG, switches that hold the bias nodes off while EN is low |
| numbr_analog, numbr | parents: all blocks wired; `numbr` adds the fuse bank |

## What sets the design apart

- **A ratiometric threshold decided at equal mirror drains.** Two clamps hold RBL and RTOP at
  the same VREF; the replica current VREF / R_REF is mirrored 4:1 onto the sense node, so a
  path reads blown above R_TH = R_REF / 4, whatever VREF is. The comparator decides SN against
  PG, the reference drain of the mirror, so at the decision both mirror halves see the same
  drain voltage and the 4:1 ratio holds without a cascode. The bleeds (30 uA and 7.5 uA, units
  of one bias in 4:1) keep both loops regulating on an open fuse and cancel out of R_TH.
- **A column gap with gate discharge that bounds fuse stress.** Each step turns the old column
  off at once and the new one on 5 to 13 ns later (the drivers' own delay). In that gap DIS
  pulls every bit line to VSS and holds the read clamp's gate at a diode level where the clamp
  cannot conduct, so RBL reaches VREF from below on every bit and an open fuse never sees more
  than VREF plus the loop's small overshoot (peak |V(FS)| 0.249 V at ff_hot in the read of run G
  below, against 0.3 V).

## Results

Run G is the clean-clone `.ci/run` of commit 16f51f1 (`make check`, whose `signoff run` wrote
build/signoff/numbr/ and build/signoff/mirror/ in that clone): SIGNOFF PASS for mirror, and
SIGNOFF OPEN for numbr with its one miss, rbl_at_strobe, on signoff/pending. Y is `make
yield`. The source of each figure is the schematic with the mirror core extracted (every
bench of signoff/numbr.toml simulates the core's extraction, the other blocks are schematics
with estimated wire loads), the extracted core alone (signoff/mirror.toml), the model
(model/numbr_model.sv under Icarus) or the flow (ORFS and OpenSTA). Corners are all five
unless named, and the worst is given where a row runs at all five.

| row (limit) | figure | result | source, run | status |
|---|---|---|---|---|
| read_tt (0) | read.bit_errors at tt | 0; Q = 0xfad639c6f9639aef | schematic, G read | met |
| read (0) | read.bit_errors | 0 at every corner | schematic, G read | met |
| read_rows (0, own row) | read_b.bit_errors, pattern B after a power-down mid-bit | 0 at every corner; Q = 0x5edcba7098f43216 | schematic, G read_b | met |
| wake_time (10 us), stretch 8 us | read.t_ready_us | 7.6998 to 7.6999 | schematic, G read | met |
| fuse_voltage (0.3 V) | read.vfuse_peak_v | 0.2283, 0.2183, 0.2491, 0.2221, 0.2399 (tt, ss_cold, ff_hot, sf_cold, fs_hot) | schematic, G read | met |
| threshold (1.4 to 2.8 kohm) | threshold.rth_ohm, after an intact and after an open bit | 1755.9 (sf_cold) to 2244.4 (fs_hot); tt 1963.5 and 1970.9 | schematic, G threshold | met |
| model_agreement (5 %) | threshold.model_error_pct | 0.179 (ss_cold) to 1.530 (fs_hot); tt 0.734 | model against schematic, G threshold | met |
| strobe_shift (2 %, own row) | threshold.strobe_shift_pct | 0.028 (ff_hot) to 1.299 (fs_hot) | schematic, G threshold | met |
| mirror_error (0.5 %), both configurations | mirror.ratio_error_pct at tt | 0.0017 (ratio 3.99993) | extracted, G mirror | met |
| mirror_sigma (1.5 %), stretch 0.75 % | mirror.ratio sigma/mean, 30 samples | 0.265 % | extracted, G mirror | met |
| load_current (320 uA) | load.idd_ua at tt | 273.22 | schematic, G load | met |
| pd_current (200 nA) | pd.idd_na at ff_hot | 171.98 | schematic, G pd | met |
| stability_read (45 deg) | stab_read.pm_deg, 2 k, 5 k and 1 Gohm | 62.20 (tt, 1 Gohm) to 89.36 | schematic, G stab_read | met |
| stability_replica (45 deg) | stab_replica.pm_deg | 89.00 (sf_cold) to 91.71 | schematic, G stab_replica | met |
| seq_bench (0) | seq.failures, bench around the model and reset runs | 0 (68993 checks) | model, G seq | met |
| seq_reset (0) | seq.unknown_outputs | 0 | model, G seq | met |
| seq_route (0) | flow.route_violations | 0 | flow, G flow | met |
| seq_slack_slow (0 ns) | flow.slack_slow_ns, worst of setup and hold, 5 % derate | 0.3848 (hold; setup 0.4770) | flow, G flow | met |
| seq_slack_fast (0 ns) | flow.slack_fast_ns | 0.1321 (hold; setup 1.2413) | flow, G flow | met |
| column_gap (5 ns, own row) | read.gap_min_ns | 5.675 (ff_hot) | schematic, G read | met |
| column_gap_max (13 ns, own row) | read.gap_max_ns | 10.51 (ss_cold) | schematic, G read | met |
| settle_time (35 ns, own row) | read.settle_min_ns at 48 ns CLK low | 37.09 (ss_cold) | schematic, G read | met |
| read_b_fuse_voltage (0.3 V, own row) | read_b.vfuse_peak_v, both power-downs and wakes | 0.2491 (ff_hot) | schematic, G read_b | met |
| read_b_ready_fall (20 ns, own row) | read_b.ready_fall_ns | 0.642 (tt) | schematic, G read_b | met |
| pd_load_fuse_voltage (0.3 V, own row) | pd_load.vfuse_peak_v, PD in a gap and at a strobe, ff_hot and ss_cold | 0.2491 (ff_hot) | schematic, G pd_load | met |
| pd_load_ready_fall (20 ns, own row) | pd_load.ready_fall_ns | 0 (READY low throughout) | schematic, G pd_load | met |
| threshold_mismatch (1.4 to 2.8 kohm, own row) | threshold_static.rth_static_ohm, 30 samples at tt | 1839.5 to 2092.3 | schematic, G threshold_static | met |
| threshold_sigma (stretch 2 %, own row) | its sigma/mean | 3.33 % | schematic, G threshold_static | missed (stretch, gates nothing) |
| clamp_offset_read_sigma (stretch 2 mV, own row) | clamp_offset.vos_read_mv, sigma of 30 samples at tt | 6.22 | schematic, G clamp_offset | missed (stretch) |
| clamp_offset_rep_sigma (stretch 2 mV, own row) | clamp_offset.vos_rep_mv, sigma of 30 samples at tt | 4.64 | schematic, G clamp_offset | missed (stretch) |
| cmp_offset_sigma (stretch 3 mV, own row) | cmp_offset.cmp_offset_mv, sigma of 30 samples at tt | 4.29 | schematic, G cmp_offset | missed (stretch) |
| centroid (0.01 um, own row) | centroid.centroid_offset_um from the GDS | 0.000 (REF and OUT both at 11.84, 25.50 um) | extracted, G mirror | met |
| DRC, LVS of mirror_core | signoff/mirror.toml | no violation; 50 devices and 5 ports match; 2804.6 um^2 | extracted, G mirror | met |
| rbl_at_strobe (10 mV, own row) | read.rbl_err_mv, blown bits | 9.37, 5.80, **32.74**, 2.07, **24.89** | schematic, G read | **missed** at ff_hot and fs_hot; out of reach with the 5T OTA (doc/attempts), on signoff/pending |
| yield (recorded, not a row) | bit errors over 31 mismatch draws, fuses 5 kohm to 1 Gohm and 0 to 500 ohm | 0 at every corner; worst draw's R_TH 1570 to 2442 ohm | model, Y (doc/yield.md) | recorded |

Further figures (no row of their own): extracted wiring capacitance of the core 104.1 fF on
PG and 80.2 fF on OUT (each counts the 31.4 fF between them; G, centroid); VDDA drop during a
load 36.65 mV at tt (G, load); the sequencer's cell area 9899.4 um^2 and its VDDD current
116.2 uA while loading at 10 MHz (G, flow, typical Liberty). Faults, all caught (G): the drain
vias of REF (1,1) and OUT (1,2) exchanged in the layout script move the centroid offset to
0.875 um with LVS still matching; the miswired reference unit in the core's schematic is
caught by LVS; the compensation capacitor on VGR drops the read loop's phase margin to 42.5
deg at sf_cold; the sense-node resistor's far end on VSS moves the transistors' threshold
away from the model by 8.8 to 24.1 % at every corner, with row 1 still met; READY one edge
early fails the bench around the model with 497 failures. The model follows a real change:
with the replica bleed doubled in a scratch copy, the transistors' threshold at tt fell 9.05
% and the model's 8.93 % (S, doc/design-notes.md). The design-review findings and CI's time
are in doc/design_review.rst, the crossing corners in doc/crossings.md, the yield sweep in
doc/yield.md. The plots are drawn by doc/plots/make_plots.py from G's runs, the yield plot by
benches/model_yield.py from Y, the core's picture by layout/plot_mirror.py from the built GDS:

![read threshold over corners](doc/plots/threshold.png)
![read at tt](doc/plots/read_tt.png)
![fuse node extremes at ff_hot](doc/plots/fs_ff_hot.png)
![mirror ratio in mismatch](doc/plots/mirror_ratio.png)
![model yield](doc/plots/yield.png)
![mirror core](doc/plots/mirror_core.png)

## Commands

    make read     reads the default pattern (pattern A) at typical on transistors and prints Q
                  and the figures (about 10 minutes; it builds the patterns, the sequencer's
                  d_cosim model and the drawn blocks, not the sequencer's flow)
    make check    builds everything (patterns, the sequencer's d_cosim model, the drawn core,
                  the sequencer's ORFS flow), runs the benches around the model and the
                  measurement tests (pytest), then `signoff run` on each configuration
    make sim BENCH=threshold CORNER=ss_cold      one bench at one corner while designing
    make flow     the sequencer through the kit's ORFS flow (build/flow)
    make yield    the model's yield sweep at every corner (about 10 minutes, doc/yield.md)
    make review   the design-review benches at every corner (doc/design_review.rst)
    make crossings  each block's shortest bench at the crossing corners (doc/crossings.md)
    make plots    redraws doc/plots/*.png from the runs that `make check` leaves and the
                  built layout

`.ci/run` installs what the checks use and calls `make check`.

## Tools the project needs

- **signoff**, the project's sign-off (installed with this kind of machine). `signoff run
  signoff/numbr.toml` runs every bench at every corner and judges the rows of the locked
  limits (signoff/numbr.limits.toml, an unchanged copy) and the project's own rows. Its last
  line is the verdict: **only SIGNOFF PASS is signed off.** SIGNOFF OPEN means that everything
  that failed is on the pending list, `signoff/pending`, which CI prints.
- ngspice (with OSDI and d_cosim), Icarus Verilog (iverilog, vvp), KLayout (the `klayout`
  binary for the layout script and the kit's PCells), OpenROAD-flow-scripts under
  $FLOW_HOME with openroad and yosys (the sequencer's flow), the IHP SG13G2 kit under $PDK_ROOT,
  Python 3 with pytest, the klayout module (centroid bench) and NumPy and matplotlib (plots),
  make and patch.

## Checks

`signoff run signoff/mirror.toml` judges the drawn core: DRC with the kit's KLayout decks,
LVS, the extraction, the mirror ratio on it (the locked row) and the project's centroid row.
signoff/ota5t.toml and signoff/comparator.toml judge the other two drawn blocks the same way,
each with DRC, LVS and a centroid row of its own over its matched pairs (the project's own
rows; the blocks' offsets stay rows of numbr.toml, on their extraction).
The kit's decks hold the latch-up rule LU.b (N+ outside a well within 20 um of a substrate
tie) and the wide-line spacing rules of Metal1 to TopMetal2, so the project writes no second
script for those two rules: signoff's DRC runs them, and the project writes no copy of a
check that signoff makes. `signoff run signoff/numbr.toml` judges the macro's rows on the
schematics with the drawn blocks extracted, the model's agreement with them (benches/threshold.py),
the benches around the model (benches/seq.py) and the sequencer's flow (benches/flow.py,
which times the routed block with OpenSTA at the slow and fast Liberty corners).

## Documents

- doc/datasheet.md: pins, timing, threshold, currents and area, with the source and run
  behind each figure
- doc/yield.md: the model's yield sweep (generated by `make yield`)
- doc/design_review.rst: every finding of the design reviews (R1 to R33, C1 to C5) with its
  run and result, the threshold in mismatch, and CI's time
- doc/crossings.md: each block's shortest bench at the crossing corners
- doc/design-notes.md: each block's design, the model, the benches and measurement code,
  and each design failure met, with symptom, cause, fix and run
