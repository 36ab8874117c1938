# Numbr

Numbr is a 64-bit eFuse read macro on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to
125 C). At each release of power-down it reloads a pressure sensor's trim words: it reads 64
rsil fuses, one per 100 ns clock cycle, into the shadow register Q[63:0] and raises READY,
within 10 us of PD falling. A bit reads 1 (blown) when its read path (fuse + select + column
mux) is above the read threshold, nominally R_REF / 4 = 2 kohm.

Every block is a hand-written SPICE subcircuit and the sequencer is synthesisable
SystemVerilog, run under ngspice's d_cosim (Icarus) in the whole-circuit benches. The core,
the 1:4 mirror with its reference resistor, is drawn by layout/mirror_core.py, passes DRC and
LVS, and every bench of the macro simulates its extraction; the other blocks are schematics
with estimated wire loads. A SystemVerilog real-number model (model/numbr_model.sv) runs the
same sequencer around the read path's threshold equations, with its parameters taken from
short block runs at each corner, and the sequencer goes through the kit's stock OpenROAD flow
(flow/).

## Block diagram

    VDD --[header: PMOS + bias-enable switches]-- VDDA        VDDD -- sequencer (rtl/numbr_seq.sv)
                                                                 CLK, PD -> HDR_N, EN, WL[15:0], COL[3:0], SA_CLK
                                                                 SA_Q -> Q[63:0], READY
    FS[k] --fuse-- VSS ; keeper NMOS FS[k] -> VSS while its row is off
      |
    select NMOS (WL[r]) -- BL[c] --TG (COL[c]), BL pull-down when off-- RBL -- bleed 10 uA
    RBL  -- read clamp:    ota5t -> VGM -> CG NMOS (8 fingers) -- SN <-- mirror OUT (20 units)
    RTOP -- 8 kohm rppd -- VSS
    RTOP -- replica clamp: ota5t -> VGR -> CG NMOS (2 fingers) -- PG <-- mirror REF (5 units, diode)
    DIS = NOR(COL): in every column gap VGM is held at a diode level and every BL at VSS
    comparator: PMOS-input StrongARM, SN against PG, strobed by SA_CLK -> NOR SR latch -> SA_Q

| cell (cells/) | block |
|---|---|
| fuse_bank | 64 rsil links at drawn size (product netlist `numbr` only) |
| fuse_array | 64 selects, a keeper per site, 16 word-line drivers |
| col_mux | 4 transmission gates, break-before-make drivers (5 to 13 ns gap), BL pull-downs, DIS |
| ota5t | NMOS-input 5-transistor OTA behind two matched PMOS source followers (both clamps) |
| clamp | both common-gate devices (4:1), bleeds (4:1), the gap hold of VGM, SN-PG resistor, bias |
| mirror_core | 7 x 7 PMOS units (5 REF, 20 OUT, 24 dummies), the 8 kohm rppd R_REF; drawn (layout/mirror_core.py) |
| comparator | PMOS-input StrongARM with kick-back cancellation, NOR SR latch, strobe buffer |
| header | PMOS header VDD -> VDDA, switches that hold the bias nodes off while EN is low |
| numbr_analog, numbr | parents: all blocks wired; `numbr` adds the fuse bank |

## What sets the design apart

- **A ratiometric threshold decided at equal mirror drains.** Two clamps hold RBL and RTOP at
  the same VREF; the replica current VREF / R_REF is mirrored 4:1 onto the sense node, so a
  path reads blown above R_TH = R_REF / 4, whatever VREF is. The comparator decides SN against
  PG, the reference drain of the mirror, so at the decision both mirror halves see the same
  drain voltage and the 4:1 ratio holds without a cascode. The bleeds (10 uA and 2.5 uA, units
  of one bias in 4:1) keep both loops regulating on an open fuse and cancel out of R_TH.
- **A column gap with gate discharge that bounds fuse stress.** Each step turns the old column
  off at once and the new one on 5 to 13 ns later (the drivers' own delay). In that gap DIS
  pulls every bit line to VSS and holds the read clamp's gate at a diode level where the clamp
  cannot conduct, so RBL reaches VREF from below on every bit and an open fuse never sees more
  than VREF plus the loop's small overshoot (peak |V(FS)| 0.249 V at ff_hot in the read of run G
  below, against 0.3 V).

## Results

Source: schematic with the mirror core extracted (every bench of signoff/numbr.toml simulates
the core's extraction; the other blocks are schematics with estimated wire loads), and the
extracted core alone for the rows of signoff/mirror.toml. No figure comes from the model yet.
Run F is the clean-clone `.ci/run` of commit 4c2b7f2 (`make check`, whose `signoff run` wrote
build/signoff/numbr/ and build/signoff/mirror/ in that clone): SIGNOFF PASS for mirror,
SIGNOFF OPEN for numbr with every miss on signoff/pending. The same run on commit ce71f67, whose
changes after 4c2b7f2 are documents, comments and test helpers, printed the same figures. Corners: all five unless named;
the worst is given where a row runs at all five.

| row (limit) | figure | result | run | status |
|---|---|---|---|---|
| read_tt (0) | read.bit_errors at tt | 0; Q = 0xfad639c6f9639aef | F, read | met |
| read (0) | read.bit_errors | 0 at every corner | F, read | met |
| read_rows (0, own row) | read_b.bit_errors, pattern B after a power-down mid-bit | 0 at every corner; Q = 0x5edcba7098f43216 | F, read_b | met |
| wake_time (10 us), stretch 8 us | read.t_ready_us | 7.6998 to 7.6999 | F, read | met |
| fuse_voltage (0.3 V) | read.vfuse_peak_v | 0.2283, 0.2183, 0.2491, 0.2221, 0.2399 (tt, ss_cold, ff_hot, sf_cold, fs_hot) | F, read | met |
| threshold (1.4 to 2.8 kohm) | threshold.rth_ohm, after an intact and after an open bit | 1755.9 (sf_cold) to 2244.4 (fs_hot); tt 1963.5 and 1970.9 | F, threshold | met |
| strobe_shift (2 %, own row) | threshold.strobe_shift_pct | 0.028 (ff_hot) to 1.299 (fs_hot) | F, threshold | met |
| mirror_error (0.5 %), both configurations | mirror.ratio_error_pct at tt | 0.0017 (ratio 3.99993), extracted core | F, mirror | met |
| mirror_sigma (1.5 %), stretch 0.75 % | mirror.ratio sigma/mean, 30 samples | 0.265 %, extracted core | F, mirror | met |
| load_current (320 uA) | load.idd_ua at tt | 273.22 | F, load | met |
| pd_current (200 nA) | pd.idd_na at ff_hot | 171.98 | F, pd | met |
| stability_read (45 deg) | stab_read.pm_deg, 2 k, 5 k and 1 Gohm | 62.20 (tt, 1 Gohm) to 89.36 | F, stab_read | met |
| stability_replica (45 deg) | stab_replica.pm_deg | 89.00 (sf_cold) to 91.71 | F, stab_replica | met |
| column_gap (5 ns, own row) | read.gap_min_ns | 5.675 (ff_hot) | F, read | met |
| column_gap_max (13 ns, own row) | read.gap_max_ns | 10.51 (ss_cold) | F, read | met |
| settle_time (35 ns, own row) | read.settle_min_ns at 48 ns CLK low | 37.09 (ss_cold) | F, read | met |
| read_b_fuse_voltage (0.3 V, own row) | read_b.vfuse_peak_v, both power-downs and wakes | 0.2491 (ff_hot) | F, read_b | met |
| read_b_ready_fall (20 ns, own row) | read_b.ready_fall_ns | 0.642 (tt) | F, read_b | met |
| pd_load_fuse_voltage (0.3 V, own row) | pd_load.vfuse_peak_v, PD in a gap and at a strobe, ff_hot and ss_cold | 0.2491 (ff_hot) | F, pd_load | met |
| pd_load_ready_fall (20 ns, own row) | pd_load.ready_fall_ns | 0 (READY low throughout) | F, pd_load | met |
| threshold_mismatch (1.4 to 2.8 kohm, own row) | threshold_static.rth_static_ohm, 30 samples at tt | 1839.5 to 2092.3 | F, threshold_static | met |
| threshold_sigma (stretch 2 %, own row) | its sigma/mean | 3.33 % | F, threshold_static | missed (stretch, gates nothing) |
| centroid (0.01 um, own row) | centroid.centroid_offset_um from the GDS | 0.000 (REF and OUT both at 11.84, 25.50 um) | F, mirror | met |
| DRC, LVS of mirror_core | signoff/mirror.toml | no violation; 50 devices and 5 ports match; 2804.6 um^2 | F, mirror | met |
| rbl_at_strobe (10 mV, own row) | read.rbl_err_mv, blown bits | 9.37, 5.80, **32.74**, 2.07, **24.89** | F, read | **missed** at ff_hot and fs_hot; out of reach with the 5T OTA (doc/attempts), on signoff/pending |
| model_agreement (5 %) | threshold.model_error_pct | not printed: the model is not built | F, threshold | pending |
| seq_bench, seq_reset, seq_route, seq_slack_slow, seq_slack_fast | seq.*, flow.* | not built | - | pending |

Further figures (no row of their own): extracted wiring capacitance of the core 104.1 fF on
PG and 80.2 fF on OUT (each counts the 31.4 fF between them; F, centroid); VDDA drop during a
load 36.65 mV at tt (F, load). Faults, all caught (F): the drain vias of REF (1,1) and OUT
(1,2) exchanged in the layout script move the centroid offset to 0.875 um with LVS still
matching; the miswired reference unit in the core's schematic is caught by LVS; the
compensation capacitor on VGR drops the read loop's phase margin to 42.5 deg at sf_cold.
The design-review findings, the threshold in mismatch and CI's time are in
doc/design_review.rst, the crossing corners in doc/crossings.md. The plots of the read are
drawn by doc/plots/make_plots.py from F's read at tt and ff_hot, the core's picture by
layout/plot_mirror.py from the built GDS:

![read at tt](doc/plots/read_tt.png)
![fuse node extremes at ff_hot](doc/plots/fs_ff_hot.png)
![mirror core](doc/plots/mirror_core.png)

## Commands

    make read     reads the default pattern (pattern A) at typical on transistors and prints Q
                  and the figures (about 7 minutes)
    make check    builds everything (patterns, the sequencer's d_cosim model), runs the logic
                  benches and the measurement tests (pytest), then `signoff run` on each
                  configuration in signoff/
    make sim BENCH=threshold CORNER=ss_cold      one bench at one corner while designing
    make review   the design-review benches at every corner (doc/review.md)
    make plots    redraws doc/plots/*.png from the read runs that `make check` leaves and
                  the built layout

`.ci/run` installs what the checks use and calls `make check`.

## Tools the project needs

- **signoff**, the project's sign-off (installed with this kind of machine). `signoff run
  signoff/numbr.toml` runs every bench at every corner and judges the rows of the locked
  limits (signoff/numbr.limits.toml, an unchanged copy) and the project's own rows. Its last
  line is the verdict: **only SIGNOFF PASS is signed off.** SIGNOFF OPEN means that everything
  that failed is on the pending list, `signoff/pending`, which CI prints.
- ngspice (with OSDI and d_cosim), Icarus Verilog (iverilog, vvp), KLayout (the `klayout`
  binary for the layout script and the kit's PCells), the IHP SG13G2 kit under $PDK_ROOT,
  Python 3 with pytest, the klayout module (centroid bench) and NumPy and matplotlib (plots),
  make and patch.

## Checks

`signoff run signoff/mirror.toml` judges the drawn core: DRC with the kit's KLayout decks,
LVS, the extraction, the mirror ratio on it (the locked row) and the project's centroid row.
The kit's decks hold the latch-up rule LU.b (N+ outside a well within 20 um of a substrate
tie) and the wide-line spacing rules of Metal1 to TopMetal2, so the project writes no second
script for those two rules: signoff's DRC runs them, and the project writes no copy of a
check that signoff makes. `signoff run signoff/numbr.toml` judges the macro's rows on the
schematics with the core extracted.

## Documents

- doc/datasheet.md: pins, timing, currents, with the run behind each figure
- doc/design_review.rst: every finding of the design reviews (R1 to R18, C1 to C5) with its
  run and result, the threshold in mismatch, and CI's time
- doc/crossings.md: each block's shortest bench at the crossing corners
- doc/design-notes.md: each design failure met, with symptom, cause, fix and run
