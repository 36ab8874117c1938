# Numbr crossing corners

The locked corners tie each process corner to one end of supply, temperature and the
passives. The specification's ranges (1.08 to 1.32 V, -40 to 125 C, every process and
passive corner) allow other combinations, so we ran the shortest bench of each block once at
four crossings, outside CI. The corners are in benches/crossings.toml, which includes the
locked limits and adds the four to the five locked corners. VDDD equals VDD at each.

| corner | process | VDD (V) | temp (C) | res, cap, hbt | case |
|---|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 | -40 | bcs | slow and cold against low rppd and small cmim |
| ff_hot_wcs | ff | 1.32 | 125 | wcs | fast and hot against high rppd and large cmim |
| ff_hot_low | ff | 1.08 | 125 | bcs | fast and hot at low supply |
| ss_hot | ss | 1.08 | 125 | bcs | slow and hot at low supply |

For ff_hot_low we chose bcs because low rppd raises every bias and read current and
shortens the RC of the column gap, and the small cmim leaves the least compensation. For
ss_hot we chose bcs because it puts the largest mirror and CG currents on the slowest devices
at the lowest supply, which leaves the least headroom for PG, the CG and the comparator pair.
The high-rppd end at 125 C and 1.08 V is already covered by fs_hot.

Every figure below is from the schematic. benches/crossings.toml gives the mirror core no
layout key, so the core is not extracted in these runs.

## Runs

Each bench ran once at each crossing, one run at a time:

    signoff sim benches/crossings.toml BENCH --corner C -j 2 --samples 0 --out build/signoff/xing.BENCH.C

The run folder of each figure is build/signoff/xing.BENCH.C/spec/BENCH/C (stab_read adds
the fuse path, as in C_rfuse_2000). `make crossings` runs the same set into
build/signoff/crossings.BENCH.C and fails at the end if any run broke or missed a row. Note
that clamp offset, column gap and the comparator's error counts have no row in
benches/crossings.toml, so they must be read from the figures below.

| block | bench |
|---|---|
| header | pd |
| fuse_array, col_mux | col_mux |
| ota5t, clamp | clamp_op, stab_read, stab_replica |
| mirror_core | mirror |
| comparator | comparator_offset, comparator |
| read path | threshold_static |

## Results

| bench | figure | target | ss_cold_bcs | ff_hot_wcs | ff_hot_low | ss_hot | result |
|---|---|---|---|---|---|---|---|
| pd | idd_na | row 6, at most 200 nA | 0.023 | 171.98 | 161.77 | 18.49 | met |
| col_mux | gap_ns | 5 to 13 ns | 7.29 | 8.28 | 5.85 | 6.54 | met |
| clamp_op | rbl_err_mv | R1, within 2 mV | -9.87 | 16.41 | 4.40 | -5.78 | **missed** at all four |
| clamp_op | rtop_err_mv | tracks rbl_err_mv | -9.87 | 16.93 | 4.94 | -5.75 | within 0.6 mV of RBL |
| clamp_op | min_vds_margin_mv | R1, at least 0 | 103.75 | 11.47 | 0.52 | 4.39 | met, 0.5 mV at ff_hot_low |
| clamp_op | cg_vds_margin_mv | above 0 | 145.1 | 432.6 | 189.6 | 102.8 | met |
| stab_read | pm_deg, worst of 2 k, 5 k, 1 G | row, at least 45 deg | 57.52 | 84.52 | 77.08 | 63.11 | met |
| stab_replica | pm_deg | row, at least 45 deg | 88.49 | 91.51 | 91.40 | 91.58 | met |
| mirror | ratio_error_pct | row 2, at most 0.5 % | 0.0007 | 0.0051 | 0.0051 | 0.0009 | met |
| comparator_offset | offset_mv (macro impedances) | within the 3 mV test | +3.02 | -3.03 | -1.30 | -0.53 | at the edge at both ends |
| comparator_offset | offset_1k_mv | none | 0.010 | -0.0003 | 0.136 | -0.011 | recorded |
| comparator | errors (1 kohm sources) | 0 | 0 | 0 | 0 | 0 | met |
| comparator | errors_sn (macro impedances) | 0 | 0 | 4 | 0 | 0 | **missed** at ff_hot_wcs |
| comparator | tail_drop_mv | at most 50 mV | 29.3 | 43.8 | 27.2 | 35.2 | met |
| comparator | t_cq_ns | recorded | 2.30 | 0.52 | 0.80 | 1.44 | recorded |
| threshold_static | rth_static_ohm | row 1, 1.4 to 2.8 kohm | 1764.8 | 2217.8 | 1815.9 | 1815.1 | met on the schematic core |
| threshold_static | rsm_static_ohm (select + mux) | recorded | 395.6 | 258.5 | 366.9 | 447.1 | recorded |

The worst phase margin of the read loop is at the open fuse (1 Gohm) at every crossing. The
57.5 deg at ss_cold_bcs is below the 60 deg that the design aims at and the lowest that we
have seen (61.3 deg at tt over the locked corners), but it meets the locked 45 deg. The
mirror bench feeds REF from a fixed 27.5 uA sink, so the resistor corner does not enter it.
The clamp_op static threshold agrees with threshold_static within 8 ohm at every crossing
(1764.8, 2209.9, 1810.5, 1814.9 ohm).

## Misses

**Clamp offset (R1).** The read clamp's offset misses 2 mV at every crossing, as it does at
four of the five locked corners. The worst case is +16.4 mV at ff_hot_wcs, beyond the 14.3 mV
at ff_hot. This is the systematic offset of the five-transistor OTA, (V(VGM) - V(DP)) over a
gain of about 20. At ff_hot_wcs the mirror diode node DP is at 0.789 V and VGM at 0.469 V. At
ss_cold_bcs they are at 0.452 V and 0.645 V, which gives -9.9 mV. The replica OTA has the same
offset within 0.6 mV, so the threshold holds (2218 ohm at ff_hot_wcs). The read OTA's tail is
0.5 mV above vdsat at ff_hot_low. At ff_hot it is 1.3 mV into triode.

**Comparator with the macro's impedances (R4's test).** At ff_hot_wcs the comparator decides 1
in the four cycles where SN is 3 mV below PG (cycles 1, 5, 10 and 14 of 16). Every decision
with 1 kohm sources is right. The offset found by bisection is -3.03 mV there and -2.78 mV at
ff_hot. Nothing in the comparator bench depends on the resistor corner, and its own input
capacitors are plain. Between the two corners only the four estimated wire loads change
(cparasitic +10 % against -10 %), so we read the 0.25 mV shift as theirs. The kick-back
cancellation (1.75 um) leaves -3 to +2.5 mV over the locked corners and -3.03 to +3.02 mV at
the crossings, so the 3 mV test has no margin at either end. At ss_cold_bcs the offset is +3.02 mV, yet the transient decided every
+3 mV cycle right. In the read, SN crosses PG by about 50 mV for a path 10 % off R_TH, so 3 mV
moves the threshold by about 0.6 %. The read itself was not run here. No cell was changed, and
the case is on signoff/pending (crossing_comparator).

## Not run

- The whole-circuit benches (read, read_b, load), the strobed threshold and model (threshold),
  pd_load, clamp_step, seq_cosim and stab_read_tian were not run at the crossings.
- No mismatch samples were run (`--samples 0`), so mirror_sigma and the threshold's mismatch
  rows were not judged here.
- The mirror core was simulated as a schematic. Rows 1 and 2 ask for the extracted core.
- fuse_array has no bench of its own. It is in pd and threshold_static.

## Wall time

One run at a time, with up to two ngspice threads, beside other work on the machine.

| bench | wall time per corner |
|---|---|
| clamp_op | 6 to 9 s |
| col_mux | 7 to 8 s |
| mirror | 1 to 2 s |
| stab_replica | 2 to 3 s |
| stab_read (three fuse paths) | 3 to 4 s |
| pd | 26 to 46 s |
| comparator_offset | 42 to 52 s |
| comparator | 72 to 85 s |
| threshold_static | 9 to 11 s |

The 36 runs took 760 s in all.

## After the OTA resize and the new comparator

The runs above are of the design before the clamp OTA was resized and the comparator's
canceller was re-bisected (design review R22, R23, R31). Two sets of runs were made on the new
cells, outside CI, schematic with the schematic core (S2):

- A fifth crossing, ff_hot_low_wcs (ff, 1.08 V, 125 C, rppd wcs, cap and hbt bcs), is the
  case where an open fuse leaves the read OTA nearest its output floor: the fast devices at
  125 C need the least gate voltage on the CG, and high rppd with low supply leaves the
  followers the least room. It is now in benches/crossings.toml and in `make crossings`.
  A settled operating point of clamp_op's circuit with the fuse path at 1 Gohm gave VGM
  0.481 V against a floor (tail node plus the pair's vdsat) of 0.399 V, a margin of 82 mV
  against the 50 mV asked; RBL rested 2.9 mV above VREF, the follower's Vsg was 0.279 V and
  the tail device kept 28 mV over its vdsat. clamp_op at the static threshold gave V(RBL) -
  VREF of -1.72 mV there. The whole `make crossings` list was not rerun at this corner.
- The comparator benches with the macro's input impedances at the four crossings decided
  every +-3 mV and +-300 mV cycle right; the offset with SN's impedance was +1.662 mV
  (ss_cold_bcs), +0.166 mV (ff_hot_wcs), -0.404 mV (ff_hot_low) and -0.850 mV (ss_hot), so
  the miss at ff_hot_wcs (-3.03 mV) recorded above is closed.
