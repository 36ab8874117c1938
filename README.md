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
with estimated wire loads. The real-number model and the sequencer's flow are not built yet
(see `signoff/pending`).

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
  than VREF plus the loop's small overshoot (peak |V(FS)| 0.249 V at ff_hot in the read of run F
  below, against 0.3 V).

## Results

Source: schematic (no extracted layout yet). Run F is the full `signoff run
signoff/numbr.toml` of this design (folders build/signoff/numbr/spec/BENCH/CORNER/); S is
`signoff sim signoff/numbr.toml BENCH --corner C` (folders build/signoff/numbr.sim.BENCH/).
Corners: all five unless named; the worst is given where a row runs at all five. The last
line of that run: SIGNOFF OPEN, every miss on signoff/pending.

| row (limit) | figure | result (schematic) | run | status |
|---|---|---|---|---|
| read_tt (0) | read.bit_errors at tt | 0; Q = 0xfad639c6f9639aef | F, read | met |
| read (0) | read.bit_errors | 0 at every corner | F, read | met |
| read_rows (0, own row) | read_b.bit_errors, pattern B | 0 at every corner; Q = 0x5edcba7098f43216 | F, read_b | met |
| wake_time (10 us), stretch 8 us | read.t_ready_us | 7.6998 to 7.6999 | F, read | met |
| fuse_voltage (0.3 V) | read.vfuse_peak_v | 0.2284, 0.2182, 0.2491, 0.2221, 0.2399 (tt, ss_cold, ff_hot, sf_cold, fs_hot) | F, read | met |
| threshold (1.4 to 2.8 kohm) | threshold.rth_ohm, after an intact and after an open bit | 1754.1 (sf_cold) to 2234.4 (fs_hot); tt 1960.1 and 1962.4 | F, threshold | met |
| strobe_shift (2 %, own row) | threshold.strobe_shift_pct | 0.262 to 0.849 (fs_hot) | F, threshold | met |
| mirror_error (0.5 %) | mirror.ratio_error_pct at tt | 0.0017 (ratio 3.99993) | F, mirror | met |
| mirror_sigma (1.5 %), stretch 0.75 % | mirror.ratio sigma/mean, 30 samples | 0.281 % | F, mirror | met |
| load_current (320 uA) | load.idd_ua at tt | 272.95 | F, load | met |
| pd_current (200 nA) | pd.idd_na at ff_hot | 171.98 | F, pd | met |
| stability_read (45 deg) | stab_read.pm_deg, 2 k, 5 k and 1 Gohm | 61.29 (tt, 1 Gohm) to 88.66 | F, stab_read | met |
| stability_replica (45 deg) | stab_replica.pm_deg | 88.50 (sf_cold) to 91.26 | F, stab_replica | met |
| column_gap (5 ns, own row) | read.gap_min_ns | 5.675 (ff_hot) | F, read | met |
| column_gap_max (15 ns, own row) | read.gap_max_ns | 10.515 (ss_cold) | F, read | met |
| settle_time (35 ns, own row) | read.settle_min_ns at 48 ns CLK low | 37.105 (ss_cold) | F, read | met |
| rbl_at_strobe (10 mV, own row) | read.rbl_err_mv, blown bits | 9.37, 5.80, **32.74**, 2.08, **24.89** | F, read | **missed** at ff_hot and fs_hot; out of reach with the 5T OTA (doc/attempts), on signoff/pending |
| model_agreement (5 %) | threshold.model_error_pct | not printed: the model is not built | F, threshold | pending |
| seq_bench, seq_reset, seq_route, seq_slack_slow, seq_slack_fast | seq.*, flow.* | not built | - | pending |

Further figures (no row of their own): VDDA drop during a load (design review R8, 30 mV):
29.25 mV at ss_cold (S, load), 36.45 mV at tt (F, load); faults: the miswired mirror reference
unit moves the ratio error to 31.2 % and the compensation capacitor on VGR drops the read loop's
phase margin to 42.5 deg at sf_cold, both caught (F). Review findings R1 to R10:
doc/review.md. Plots, drawn by doc/plots/make_plots.py from F's read at tt and ff_hot:

![read at tt](doc/plots/read_tt.png)
![fuse node extremes at ff_hot](doc/plots/fs_ff_hot.png)

## Commands

    make read     reads the default pattern (pattern A) at typical on transistors and prints Q
                  and the figures (about 7 minutes)
    make check    builds everything (patterns, the sequencer's d_cosim model), runs the logic
                  benches and the measurement tests (pytest), then `signoff run` on each
                  configuration in signoff/
    make sim BENCH=threshold CORNER=ss_cold      one bench at one corner while designing
    make review   the design-review benches at every corner (doc/review.md)
    make plots    redraws doc/plots/*.png from the read runs that `make check` leaves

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
