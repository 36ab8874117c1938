# Numbr

Numbr is a 64-bit eFuse read macro on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to
125 C). At each release of power-down it reloads a pressure sensor's trim words: it reads 64
rsil fuses, one per 100 ns clock cycle, into the shadow register Q[63:0] and raises READY,
within 10 us of PD falling. A bit reads 1 (blown) when its read path (fuse + select + column
mux) is above the read threshold, nominally R_REF / 4 = 2 kohm. Two margin modes, chosen by
MR[1:0] for each load, read the same array against 1.33 kohm (margin-low, intact fuses read 0
with margin) and 4 kohm (margin-high, blown fuses read 1 with margin).

Every block is a hand-written SPICE subcircuit and the sequencer is synthesisable
SystemVerilog, clock-gated with the kit's gated-clock cells and run under ngspice's d_cosim
(Icarus) in the whole-circuit benches. Three of the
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
                                                                 MR[1:0] -> ML, MH (taken once per load)
                                                                 SA_Q -> Q[63:0], READY
    FS[k] --fuse-- VSS ; keeper NMOS FS[k] -> VSS while its row is off
      |
    select NMOS (WL[r]) -- BL[c] --TG (COL[c]), BL pull-down when off-- RBL -- bleed 30 uA
    RBL  -- read clamp:    ota5t -> VGM -> CG NMOS (8 fingers) -- SN <-- mirror OUT (20 units)
    RTOP -- R_REF 8 k -- RMH -- R_MH 8 k -- VSS, RMH -- bypass NMOS (on unless MH) -- VSS
    RTOP -- R_ML 16 k -- NMOS (on in ML) -- VSS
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
| mirror_core | 7 x 7 PMOS units (5 REF, 20 OUT, 24 dummies), the 8 kohm rppd R_REF between the margin strips R_MH (8 k) and R_ML (16 k, two strips); drawn (layout/mirror_core.py) |
| margin_sw | the margin strips' NMOS switches (R_ML to VSS, R_MH's bypass) and their buffers on VDDA |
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
  than VREF plus the loop's small overshoot (peak |V(FS)| 0.2215 V at ff_hot in the read of run P3
  below, against 0.3 V).
- **Margin reads from the same array.** R_ML and R_MH are rppd strips of R_REF's own size
  beside it in the core, switched on RTOP by NMOS switches, so the three thresholds keep
  their ratios over process and temperature (1.4976 to 1.4988 and 1.9917 to 1.9950 at the
  five corners, P3) and the bleeds cancel in every mode. Margin-low is set against the fuse:
  after select and mux it leaves at least 825 ohm for the fuse (sf_cold), 1.65 times the
  largest intact fuse.

## Results

Run P3 is the clean-clone `.ci/run` of commit 5a27834 (`make check`, whose `signoff run` wrote
build/signoff/{comparator,mirror,numbr,ota5t}/ in that clone): SIGNOFF PASS for all four
configurations, every planted fault caught, pytest 247 passed, in 39.7 minutes and 235.8
CPU-minutes on 8 cores, over CI's aim of 30 minutes and 180 CPU-minutes (see below and
signoff/pending). S4 are the `signoff sim` runs of the load-current stage (design notes), R4
the whole margin reads of `make review-margin` on the same tree, Y is `make yield` (on an
earlier design, see doc/yield.md). The source of each figure is the schematic with the drawn
blocks extracted (every bench of signoff/numbr.toml simulates the extraction of the mirror
core, the clamp OTA and the comparator, capacitance only; the other blocks are schematics
with estimated wire loads), a drawn block alone (its own configuration), the model
(model/numbr_model.sv under Icarus) or the flow (ORFS, OpenSTA and the routed netlist in
Icarus). Corners are all five unless named, and the worst is given where a row runs at all
five.

| row (limit) | figure | result | source, run | status |
|---|---|---|---|---|
| read_tt (0) | read.bit_errors at tt | 0 | schematic, P3 read | met |
| read (0) | read.bit_errors | 0 at every corner | schematic, P3 read | met |
| read_rows (0, own row) | read_b.bit_errors, pattern B after a power-down mid-bit | 0 at every corner | schematic, P3 read_b | met |
| wake_time (10 us), stretch 8 us | read.t_ready_us | 7.1998 at every corner (five settle cycles) | schematic, P3 read | met |
| fuse_voltage (0.3 V) | read.vfuse_peak_v | 0.2149, 0.2090, 0.2215, 0.2123, 0.2114 (tt, ss_cold, ff_hot, sf_cold, fs_hot) | schematic, P3 read | met |
| threshold (1.4 to 2.8 kohm) | threshold.rth_ohm, after an intact and after an open bit | 1773.3 (sf_cold) to 2242.2 (fs_hot); tt 1985.8 and 1985.7 | schematic, P3 threshold | met |
| model_agreement (5 %) | threshold.model_error_pct | 0.027 (sf_cold) to 0.957 (fs_hot); tt 0.070 | model against schematic, P3 threshold | met |
| strobe_shift (2 %, own row) | threshold.strobe_shift_pct | 0.169 (sf_cold) to 0.947 (fs_hot) | schematic, P3 threshold | met |
| mirror_error (0.5 %), both configurations | mirror.ratio_error_pct at tt | 0.0016 (ratio 3.99993) | extracted, P3 mirror | met |
| mirror_sigma (1.5 %), stretch 0.75 % | mirror.ratio sigma/mean, 30 samples | 0.239 % | extracted, P3 numbr mirror | met |
| load_current (320 uA) | load.idd_ua at tt: VDD and VDDD over the same load | 304.07: VDD 273.09 (schematic) and VDDD 30.98 (the routed sequencer's own dump, typical Liberty) | schematic and flow netlist, P3 load | met |
| vdda_drop (30 mV at tt, own row) | load.vdda_drop_mv | 26.76 | schematic, P3 load | met |
| pd_current (200 nA) | pd.idd_na at ff_hot | 177.72 | schematic, P3 pd | met |
| stability_read (45 deg) | stab_read.pm_deg, 2 k, 5 k and 1 Gohm | 65.01 (fs_hot, 1 Gohm) to 84.69 | schematic, P3 stab_read | met |
| stability_replica (45 deg) | stab_replica.pm_deg | 65.81 (tt) to 67.72 | schematic, P3 stab_replica | met |
| seq_bench (0) | seq.failures, bench around the model (every mode, MR at random) and reset runs | 0 | model, P3 seq | met |
| seq_reset (0) | seq.unknown_outputs | 0 | model, P3 seq | met |
| seq_route (0) | flow.route_violations | 0 | flow, P3 flow | met |
| seq_slack_slow (0 ns) | flow.slack_slow_ns, worst of setup and hold, 5 % derate | 0.1042 (setup; hold 0.3122) | flow, P3 flow | met |
| seq_slack_fast (0 ns) | flow.slack_fast_ns | 0.0990 (hold; setup 1.0812) | flow, P3 flow | met |
| seq_gate_bench, seq_gate_unknown (0, own rows) | seq_gate.failures and unknown_outputs: both benches on the routed netlist, slow and fast SDF | 0 and 0 | flow netlist in Icarus, P3 seq_gate | met |
| seq_idle_current (5 uA, own row) | flow.idle_current_ua: VDDD with CLK running after the load, typical Liberty | 2.85 | flow, P3 flow | met |
| seq_registered_outputs (0, own row) | flow.unregistered_outputs | 0 (16 with the decoded word lines planted, `make fault-registered`, S4) | flow, P3 flow | met |
| column_gap (5 ns, own row) | read.gap_min_ns | 5.710 (ff_hot) | schematic, P3 read | met |
| column_gap_max (13 ns, own row) | read.gap_max_ns | 10.477 (ss_cold) | schematic, P3 read | met |
| settle_time (35 ns, own row) | read.settle_min_ns at 48 ns CLK low | 37.108 (ss_cold) | schematic, P3 read | met |
| rbl_at_strobe (10 mV, own row) | read.rbl_err_mv, blown bits | 1.005, 8.391, 9.661, 5.659, 2.109 | schematic, P3 read | met |
| read_b_fuse_voltage (0.3 V, own row) | read_b.vfuse_peak_v, both power-downs and wakes | 0.2214 (ff_hot) | schematic, P3 read_b | met |
| read_b_ready_fall (20 ns, own row) | read_b.ready_fall_ns | 0.415 (ss_cold) | schematic, P3 read_b | met |
| sa_q_held (50 mV, own row) | read_b.sa_q_pd_max_mv, from 100 ns after each PD rise | 0.01 (ff_hot), 0.00 elsewhere | schematic, P3 read_b | met |
| pd_load_fuse_voltage (0.3 V, own row) | pd_load.vfuse_peak_v, PD in a gap and at a strobe, ff_hot and ss_cold | 0.2215 (ff_hot) | schematic, P3 pd_load | met |
| pd_load_ready_fall (20 ns, own row) | pd_load.ready_fall_ns | 0 (READY low throughout) | schematic, P3 pd_load | met |
| threshold_mismatch (1.4 to 2.8 kohm, own row) | threshold_static.rth_static_ohm, 30 samples at tt | 1920.7 to 2029.5 | schematic, P3 threshold_static | met |
| threshold_sigma (2 %, own row), stretch 1.5 % | its sigma/mean | 1.274 % | schematic, P3 threshold_static | met, stretch met |
| margin_low_threshold (700 ohm, own row) | threshold_margin.rfuse_low_ohm: margin-low's R_TH less select and mux | 825.5 (sf_cold) to 1117.8 (fs_hot) | schematic, P3 threshold_margin | met |
| margin_high_threshold (5 kohm, own row) | threshold_margin.rth_high_ohm | 3529.8 (sf_cold) to 4425.2 (fs_hot) | schematic, P3 threshold_margin | met |
| margin_low_ratio (1.35 to 1.65, own row) | threshold_margin.ratio_low | 1.4976 to 1.4988 | schematic, P3 threshold_margin | met |
| margin_high_ratio (1.8 to 2.2, own row) | threshold_margin.ratio_high | 1.9917 to 1.9950 | schematic, P3 threshold_margin | met |
| model_agreement_margin (5 %, own row) | threshold.model_error_margin_pct, the worse of both margin modes | 0.023 (fs_hot) to 0.303 (sf_cold) | model against schematic, P3 threshold | met |
| margin_decisions (0, own row), margin_decisions_made (12) | wrong strobed decisions in both margin modes | 0 of 12 at every corner; least SN - PG at the strobe 82.0 mV (fs_hot) | schematic, P3 margin_decisions | met |
| margin_bypass (40 ohm, own row) | margin_sw.ron_mh_ohm | 28.26 (fs_hot); 30.93 at ss, 1.08 V, 125 C | schematic, P3 margin_sw; S3 for ss_hot | met |
| clamp_offset_read_sigma (stretch 2 mV, own row) | clamp_offset.vos_read_mv, sigma of 30 samples at tt | 1.559 | schematic, P3 clamp_offset | met (stretch) |
| clamp_offset_rep_sigma (stretch 2 mV, own row) | clamp_offset.vos_rep_mv, sigma of 30 samples at tt | 1.806 | schematic, P3 clamp_offset | met (stretch) |
| cmp_offset_sigma (stretch 3 mV, own row) | cmp_offset.cmp_offset_mv, sigma of 30 samples at tt | 3.958 | schematic, P3 cmp_offset | missed (stretch, gates nothing) |
| centroid of each drawn block (0.01 um, own rows) | centroid.centroid_offset_um from the GDS, worst pair | 0.000 in mirror_core (49 units, 24 dummies), ota5t (3 pairs) and comparator (4 pairs) | extracted, P3 mirror, ota5t, comparator | met |
| DRC, LVS of the drawn blocks | their configurations | no violation; LVS matches (53 devices and 7 ports in mirror_core with its four strips, 13 and 7 in ota5t, 36 and 8 in the comparator, L) | extracted, P3 | met |
| whole margin reads (recorded, not rows) | read_margin_low and read_margin_high, pattern read_margin (500 ohm, 5 kohm, 1 Gohm, rsil) | 0 bit errors in margin-low at tt and sf_cold and in margin-high at tt and fs_hot | schematic, R4 | recorded |
| yield (recorded, not a row) | bit errors over 31 mismatch draws, fuses 5 kohm to 1 Gohm and 0 to 500 ohm | 0 at every corner | model, Y (doc/yield.md, before the OTA was resized) | recorded |

Further figures (no row of their own): areas of the drawn blocks 3240.9 um^2 (mirror_core
with R_ML and R_MH), 2757.2 um^2 (ota5t) and 1359.4 um^2 (comparator); the sequencer's cell
area 11555.9 um^2 with its eleven gated-clock cells (P3, flow); CLK to the last WL or COL change
1.695 ns at slow (P3 flow, 5 % derate). In the margin modes the load at tt draws 352.01 uA
(margin-low, VDD 321.02 and VDDD 30.99) and 255.75 uA (margin-high), the load bench with mr = 1
and 2 (S4); no row covers them. The open items on signoff/pending are the review finding R1
(each clamp's systematic offset at a forced 100 uA is -10.93 to +4.65 mV against 2 mV, P3,
the threshold bench's block runs, which the replica shares, so R_TH and rbl_at_strobe hold)
and CI's time on this machine. Faults, all caught (P3): the drain vias of two matched devices
exchanged in each layout script (centroid offsets 0.875 um in the core, LVS still matching,
and the same kind in the OTA and the comparator); the miswired reference unit in the core's
schematic (LVS); the read loop's compensation network on VGR (phase margin 31.77 deg at
sf_cold); the sense-node resistor's far end on VSS (the transistors' threshold leaves the
model by 5.42 to 11.56 %); READY one edge early (538 failures of the bench around the model).
The decoded word lines (tests/faults/seq_wl_decoded.patch) are planted by `make
fault-registered` outside CI, because they need a whole flow run. The design-review findings
and CI's time are in doc/design_review.rst, the crossing corners in doc/crossings.md, the
yield sweep in doc/yield.md. The plots are drawn by doc/plots/make_plots.py from P3's run
folders, the yield plot by benches/model_yield.py from Y, the layouts by
layout/plot_layout.py from the built GDS:

![read threshold over corners](doc/plots/threshold.png)
![read at tt](doc/plots/read_tt.png)
![fuse node extremes at ff_hot](doc/plots/fs_ff_hot.png)
![mirror ratio in mismatch](doc/plots/mirror_ratio.png)
![model yield](doc/plots/yield.png)
![mirror core](doc/plots/mirror_core.png)
![clamp OTA](doc/plots/ota5t.png)
![comparator](doc/plots/comparator.png)

## Commands

    make read     reads the default pattern (pattern A) at typical on transistors and prints Q
                  and the figures (about 10 minutes; it builds the patterns, the sequencer's
                  d_cosim model and the drawn blocks, not the sequencer's flow)
    make check    builds everything (patterns, the sequencer's d_cosim model, the drawn core,
                  the sequencer's ORFS flow), runs the benches around the model and the
                  measurement tests (pytest), then `signoff run` on each configuration
    make sim BENCH=threshold CORNER=ss_cold      one bench at one corner while designing
    make flow     the sequencer through the kit's ORFS flow (build/flow)
    make seq-gate the sequencer's benches on the flow's routed netlist with its delays
    make fault-registered  the decoded word-line fault planted in a copy, through the flow
                  (outside CI, about 3 minutes): flow.py must count unregistered outputs
    make yield    the model's yield sweep at every corner (about 10 minutes, doc/yield.md)
    make review   the design-review benches at every corner (doc/design_review.rst), then
                  make review-margin: whole reads of the margin pattern in both margin modes
                  at tt and at the corner nearest a legal fuse (about 10 minutes each)
    signoff sim benches/review.toml clamp_op --corner ss_cold --at mr=1
                  one bench in margin-low (mr=2 margin-high, mr=0 normal)
    make crossings  each block's shortest bench at the crossing corners (doc/crossings.md)
    make plots    redraws doc/plots/*.png from the runs that `make check` leaves and the
                  built layout

`.ci/run` installs what the checks use and calls `make check`, which runs `make -j3 test
signoff`: the drawn blocks' sign-off beside the sequencer's flow, and the tests beside the
macro's sign-off.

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
the benches around the model (benches/seq.py), the same benches on the routed netlist
(benches/seq_gate.py) and the sequencer's flow (benches/flow.py, which times the routed block
with OpenSTA at the slow and fast Liberty corners, checks that every select, enable and mode
output comes from one flop through buffers only, and reads the idle VDDD current from a dump
of the routed netlist).

## Documents

- doc/datasheet.md: pins, timing, threshold, currents and area, with the source and run
  behind each figure
- doc/yield.md: the model's yield sweep (generated by `make yield`)
- doc/design_review.rst: every finding of the design reviews (R1 to R33, C1 to C5, E1 and E2) with its
  run and result, the threshold in mismatch, and CI's time
- doc/crossings.md: each block's shortest bench at the crossing corners
- doc/design-notes.md: each block's design, the model, the benches and measurement code,
  and each design failure met, with symptom, cause, fix and run
