# Numbr design review: findings R1 to R10, their runs and results

The findings are those of the design review of the plan (Numbr design review of the first
plan, findings R1 to R10). Each row gives the run that the finding names, at the corners it
names, and its result. Every figure here is from the schematic (no block is drawn yet).

Runs: `signoff sim signoff/numbr.toml BENCH --corner C` for the benches of the sign-off
configuration, `signoff sim benches/review.toml BENCH --corner C` for the design-review
benches (`make review` runs those at every corner). Folders: build/signoff/numbr/spec/BENCH/C
for the full `signoff run signoff/numbr.toml`, build/signoff/CONFIG.sim.BENCH/spec/BENCH/C for
`signoff sim`. Corners: tt, ss_cold, ff_hot, sf_cold, fs_hot, in that order in the lists below.
All runs are of the design as committed with these figures (keepers on NAND(WLI, WL), header
64/0.3 um with 15 pF on VDDA).

| finding | run | result | status |
|---|---|---|---|
| R1 OTA reach and clamp offset: \|V(RBL) - VREF\| and \|V(RTOP) - VREF\| <= 2 mV at threshold, every OTA and follower device with vds above vdsat, all corners | review clamp_op, five corners | rbl_err_mv 2.18, -8.30, 14.34, -4.87, 1.23; rtop_err_mv 2.18, -8.30, 14.83, -4.87, 1.54; min_vds_margin_mv 81.9, 120.0, **-1.3** (read OTA tail, ff_hot), 78.9, 49.8. The OTA reaches the clamp gate at every corner (v_vgm 0.566, 0.636, 0.483, 0.624, 0.483 V); the replica has the same offset within 0.5 mV, so R_TH holds (threshold row met) | **open**: 2 mV missed at four corners, the tail 1.3 mV into triode at ff_hot; three attempts in doc/attempts, design notes "Read clamp OTA" |
| R2 fuse stress with the column gap: vfuse_peak_v <= 0.25 V and \|V(RBL) - VREF\| <= 10 mV at every strobe, directed steps, all corners | read (pattern A, with the directed steps), five corners, full signoff run | vfuse_peak_v 0.2284, 0.2182, 0.2491, 0.2221, 0.2399 V (met); rbl_err_mv over the strobes of blown bits 9.37, 5.80, **32.74**, 2.08, **24.89** | **open** for the RBL part (rbl_at_strobe on signoff/pending); the fuse-voltage part met after the keeper fix (design notes "Fuse node kicked up by a rising word line") |
| R3 gap and settling from the clock edges: gap >= 5 ns, settle >= 35 ns, all corners | read, five corners, full signoff run (rows column_gap, column_gap_max, settle_time) | gap_min_ns 7.241, 10.302, 5.675, 7.142, 7.925; gap_max_ns 7.423, 10.515, 5.835, 7.327, 8.161; settle_min_ns 40.285, 37.105, 41.932, 40.339, 39.486; review col_mux: gap 7.27, 10.26, 5.70, 7.17, 7.96 ns | met |
| R4 NOR latch holds the StrongARM: inputs alternating +-3 mV and +-300 mV through 1 kohm, all corners; then a read with alternating bits | review comparator, five corners; read_b, five corners | comparator: errors 0 and errors_sn 0 at every corner, t_cq_ns 0.82, 2.32, 0.50, 1.30, 1.10; read_b (pattern B, Q = 0x5edcba7098f43216: every row its own 4-bit word, so consecutive bits differ across the read): bit_errors 0 at every corner; read (pattern A): bit_errors 0 at every corner | met |
| R5 loop break against Tian's method within 2 deg, tt, 2 kohm | stab_read (break where RBL drives the follower gate) and review stab_read_tian, tt | 84.534 deg (break) against 84.473 deg (Tian), 0.06 deg apart; stab_read minimum over 2 k, 5 k, 1 G and five corners 61.29 deg (tt, 1 Gohm) | met |
| R6 falling word line on a blown fuse node: min and max of V(FS[k]) within +-0.25 V with 1 Gohm on rows 0, 7 and 15, ff_hot and fs_hot | read, ff_hot and fs_hot | ff_hot: max 0.2491 V (site 12), min -0.0425 V (site 60); fs_hot: max 0.2399 V (site 0), min -0.0333 V (site 60); plot doc/plots/fs_ff_hot.png | met |
| R7 charge carried by open bit lines: the directed steps and the wake with bit 0 at 1 Gohm | read (pattern A: bit 0 1 Gohm, directed steps) and read_b (bit 0 intact), five corners | bit_errors 0 in both patterns at every corner; peak \|V(FS)\| as in R2 | met |
| R8 header drop against leakage: pd at ff_hot; worst VDDA drop during a load at ss_cold <= 30 mV | pd, ff_hot (full signoff run); load, ss_cold (`signoff sim`) and tt (full signoff run) | pd: idd_na 171.98 (row 200 nA), VDDA 23 mV in power-down; load at ss_cold: vdda_drop_mv 29.25, VDDA at least 1.0504 V (the largest V(VDD) - V(VDDA) from 100 ns before the first strobe to READY, peaks included); at tt 36.45 mV with VDDA at least 1.161 V | met at ss_cold (the finding's corner) after the header and decoupling change (design notes "VDDA drop: peaks at every step"); the tt figure is recorded, VDDA stays 110 mV above the 1.05 V of the headroom budget there |
| R9 headroom stack: operating-point dump at ss_cold and fs_hot (VDDA, PG, CG vds - vdsat, comparator pair vsg) | review clamp_op and review comparator, ss_cold and fs_hot | ss_cold: VDDA 1.0657 V, PG 0.4724 V, CG vds - vdsat 169.6 mV, pair vsg 0.538 V, tail-switch drop 30.4 mV; fs_hot: VDDA 1.0588 V, PG 0.5274 V, CG vds - vdsat 150.6 mV, pair vsg 0.528 V, tail drop 35.8 mV | recorded; PG >= 0.40 V and the tail drop <= 50 mV hold; the CG keeps 150 mV or more above vdsat |
| R10 mirror unit sigma: sigma(ratio) <= 0.6 %, 30 fixed-seed samples | mirror, tt, 30 samples (full signoff run, rows mirror_sigma and mirror_sigma_stretch) | sigma/mean 0.281 % (ratios 3.979 to 4.025, mean 3.9971); systematic ratio 3.99993, error 0.0017 % | met |

## Wall time of each bench at one corner

From the file times of the corner's run folder. The full `signoff run` ran 8 jobs on 8 cores
with other runs beside it, so these are upper figures; `make check` runs the same.

| bench | corner | wall time |
|---|---|---|
| read | tt | 1312 s (401 s in an earlier run with only the five read corners on the machine) |
| read_b | tt | 1288 s |
| threshold | tt | 865 s |
| load | tt | 1370 s (ss_cold with `signoff sim` beside the full run: 1323 s) |
| pd | ff_hot | 32 s |
| mirror | tt | under 1 s per sample (31 runs) |
| stab_read | tt, 2 kohm | about 1 s (15 runs) |
| stab_replica | tt | about 1 s |
| review clamp_op | tt | 5 s |
| review comparator | tt | 81 s |
| review comparator_offset | tt | 35 s |
| review col_mux | tt | 4 s |
| review clamp_step | tt | 151 s |
| review seq_cosim | tt | 25 s |
| review stab_read_tian | tt | about 1 s |

The full `signoff run signoff/numbr.toml` took 2504 s (42 min) on that machine, set by the
three whole-circuit transients (read, read_b, load), over the 30 minutes that CI aims at.
