Numbr design review
===================

The plan was reviewed three times before and during the design: a first review of the plan
(findings R1 to R10), a second one of the same plan against the specification (cases C1 to
C5), and a review of the second plan, which added the model, power-down during a load and the
drawn core (R11 to R18). A third review read the built macro (R19 to R28) and the plan beyond
the specification (R29 to R33). E1 and E2 were found in the landed macro after the margin
stage. Every finding is listed once below with its failing case, its
severity, what we changed, the test or run that shows the change, and the result.

Severity: **high** means a row of the specification or the sign-off itself would fail, or a
block would not work; **medium** means a budget or a margin of the plan would not hold;
**low** means a minor case with a simple fix.

Runs of the load-current stage: P1, P2 and P3 are the clean-clone ``.ci/run`` of commits
080ae2e, 36d2a30 and 5a27834 (P3 the last), R4 ``make review-margin`` on P3's tree, S4 the ``signoff sim`` and hand runs of that stage (design notes). Runs of the
margin stage: L is the clean-clone ``.ci/run`` of commit 1e15372 (J and K the
same of earlier commits of that stage, in the CI-time table), S3 the ``signoff sim`` and hand
runs of that stage (design notes), R3 ``make review-margin``. Runs: G is the full ``signoff run`` of each configuration in signoff/ made by the clean-clone
``.ci/run`` of commit 16f51f1 (folders build/signoff/numbr/ and build/signoff/mirror/ of that
clone; CI's time is at the end of this note), and F the same of commit 4c2b7f2, whose figures
G repeats for every bench that both ran. Y is ``make yield``. F0 is the previous full run of the schematic before the
core was drawn, whose figures are kept where no later run repeats them. S is
``signoff sim signoff/numbr.toml BENCH --corner C``, R is ``signoff sim benches/review.toml
BENCH --corner C`` (``make review``), X is ``signoff sim benches/crossings.toml BENCH
--corner C`` (``make crossings``, doc/crossings.md). Corners are listed as tt, ss_cold,
ff_hot, sf_cold, fs_hot. Figures are from the schematic with the mirror core extracted
(F and S after the core was drawn), from the schematic alone (F0, R, X), or from the
extracted core alone (mirror configuration).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 25 6 22 16 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - R1
     - A PMOS-input OTA cannot lift the clamp gate at sf_cold: about 25 mV of reach.
     - high
     - NMOS-input five-transistor OTA behind two matched PMOS source followers, in both
       clamps.
     - R clamp_op, five corners: \|V(RBL) - VREF\| and \|V(RTOP) - VREF\| at threshold within
       2 mV, every OTA and follower device above vdsat.
     - **Open.** The OTA reaches the gate at every corner (VGM 0.566, 0.636, 0.483, 0.624,
       0.483 V) but its systematic offset is 2.18, -8.30, 14.34, -4.87, 1.23 mV (R); the
       replica has the same offset within 0.5 mV, so R_TH holds. The read OTA's tail is
       1.3 mV into triode at ff_hot. At the crossings (X) the offset is -9.9 to 16.4 mV.
       Three attempts in doc/attempts and the design notes.
   * - R2
     - The gate equaliser drives an open bit line above 0.3 V and kicks the reference.
     - high
     - No equaliser: a column gap in which DIS holds VGM low and the bit lines at VSS; bleeds
       of 10 uA and 2.5 uA keep both loops regulating.
     - read, directed steps, five corners: vfuse_peak_v within 0.25 V, \|V(RBL) - VREF\|
       within 10 mV at every strobe of a blown bit.
     - Fuse part met: vfuse_peak_v 0.2283, 0.2183, 0.2491, 0.2221, 0.2399 V (F). RBL part
       **open**: rbl_err_mv 9.37, 5.80, 32.74, 2.07, 24.89 (F), the R1 offset; row
       rbl_at_strobe on signoff/pending.
   * - R3
     - Nothing could make a few-nanosecond pulse at 10 MHz.
     - high
     - Address on the falling edge, strobe on the rising edge; the gap comes from the column
       drivers, DIS is combinational.
     - read, five corners: gap at least 5 ns, settling at least 35 ns (rows column_gap,
       column_gap_max, settle_time).
     - Met (F): gap 5.675 ns (ff_hot) to 10.51 ns (ss_cold), settling at least 37.09 ns
       (ss_cold).
   * - R4
     - A NAND SR latch cannot hold a PMOS-input StrongARM whose outputs reset low.
     - high
     - NOR SR latch, captured 50 ns from either edge of SA_CLK.
     - R comparator, five corners, inputs alternating +-3 mV and +-300 mV through 1 kohm;
       read and read_b with alternating bits.
     - Met at the five corners: errors 0 (R), bit_errors 0 in both reads (F). At the crossing
       ff_hot_wcs the +-3 mV case with the macro's input impedances decided four -3 mV cycles
       wrong (offset -3.03 mV, X); listed on signoff/pending as crossing_comparator.
   * - R5
     - The planned loop break at the OTA output misreads the phase margin.
     - medium
     - Break where RBL drives the follower gate, checked against Tian's double injection.
     - stab_read and R stab_read_tian at tt, 2 kohm: within 2 deg.
     - Met: 84.534 against 84.473 deg (F0, R).
   * - R6
     - A falling word line kicks a blown fuse's node to about -0.3 V.
     - high
     - A keeper NMOS per site, on while its row is off (gate NAND(WLI, WL)).
     - read with 1 Gohm on rows 0, 7 and 15 at ff_hot and fs_hot: V(FS[k]) within +-0.25 V.
     - Met (F0): ff_hot 0.2491 / -0.0425 V, fs_hot 0.2399 / -0.0333 V.
   * - R7
     - Open bit lines carry charge to the next fuse.
     - medium
     - Bit-line pull-downs while a column is off; every column off while the bias settles.
     - read (directed steps, bit 0 at 1 Gohm after the wake) and read_b, five corners.
     - Met: bit_errors 0 in both patterns at every corner (F).
   * - R8
     - Header drop and header leakage conflict at minimum length.
     - medium
     - Header 64/0.3 um, 15 pF of MOS capacitors on VDDA.
     - pd at ff_hot; load: VDDA drop within 30 mV at ss_cold.
     - Met: idd_na 171.98 (F); drop 29.25 mV at ss_cold (S, before the core was drawn),
       36.65 mV at tt (F).
   * - R9
     - The headroom stack assumed PG at 0.45 V or more.
     - medium
     - PG at 0.40 V or more with W/L >= 2 units; CG Vds at least 0.2 V at the decision.
     - R clamp_op and R comparator at ss_cold and fs_hot: operating-point dump.
     - Recorded: ss_cold VDDA 1.0657 V, PG 0.4724 V, CG vds - vdsat 169.6 mV, pair vsg
       0.538 V, tail-switch drop 30.4 mV; fs_hot 1.0588, 0.5274 V, 150.6 mV, 0.528 V,
       35.8 mV (R).
   * - R10
     - A 4 um^2 mirror unit misses the stretch sigma.
     - medium
     - Units of 6/2 um (12 um^2).
     - mirror, 30 fixed-seed samples at tt.
     - Met: sigma/mean 0.265 % and ratio error 0.0017 % (F, extracted core; 0.281 % on the
       schematic in F0).
   * - C1
     - Pattern A never shows that rows 0, 7 and 15 can be selected, nor an intact bit 0
       after the wake.
     - medium
     - Second pattern (read_b): every row its own 4-bit word, bit 0 intact.
     - read_b, five corners (row read_rows).
     - Met: bit_errors 0 at every corner (F).
   * - C2
     - No minimum clock low time: gap and settling must fit the low phase.
     - high
     - CLK low at least 48 ns (Pins, datasheet); every clocked bench at 48 ns low.
     - read, five corners (rows column_gap, column_gap_max, settle_time).
     - Met, as R3. A 45 ns low phase left 34.0 ns of settling at ss_cold.
   * - C3
     - A decision strobed before SN settles moves the threshold, which a static model would
       not show.
     - medium
     - Threshold bench with both the strobed and the static threshold.
     - threshold, five corners (row strobe_shift, 2 %).
     - Met (F): strobe_shift_pct 0.662, 0.222, 0.028, 0.506, 1.299 %.
   * - C4
     - Signed error figures pass any negative error.
     - medium
     - ratio_error_pct and shift_pct are magnitudes; model_error_pct will be one.
     - pytest cases of both signs; mirror row.
     - Met for the mirror and the shift; model_error_pct comes with the model (open).
   * - C5
     - No defined reset when the supply rises with PD low.
     - high
     - PD high is the asynchronous clear of every sequencer flop; PD held high until both
       supplies are valid.
     - Icarus reset bench with CLK stopped (``make test``).
     - Met: unknown outputs 0.
   * - R11
     - The second plan takes CI to about 96 minutes on 8 cores (load inside the threshold
       bench, the model fault at five corners, a wake and a read per corner for PD).
     - high
     - 1 ns step ceiling and a 200 ns lead-in in the whole-circuit transients; the strobed
       bisection in +-15 % around the static threshold down to 0.5 % with a 1 ns step
       ceiling; PD mid-bit inside read_b, a short pd_load at two corners; no parameter from
       load.
     - Before and after at tt and the worst corner (table below); the timed clean-clone
       ``.ci/run``.
     - Met: 26.7 min wall and 144.6 CPU-minutes for the whole clean-clone ``.ci/run`` on
       8 cores with the model, the flow and the model fault (G); see "CI time" below.
   * - R12
     - The layout key disarms the mirror schematic fault.
     - high
     - The mirror_ref_unit fault moves to signoff/mirror.toml, where LVS catches it.
     - ``signoff run`` on both configurations, faults included.
     - Caught (F): LVS finds XR1 at W = 24 um in the schematic against 30 um in the layout.
   * - R13
     - Row 7 cannot fail if the model's parameters come from the threshold point.
     - high
     - Every parameter from its block alone at a forced point; the model fault puts the far
       end of the SN-to-PG resistor on VSS.
     - That fault, caught by model_agreement at every corner.
     - Caught (G): the model's error rises to 8.8 to 24.1 % at the five corners (0.18 to
       1.53 % without it) while row 1 holds. The threshold bench's passes run apart and widen
       their bracket when a faulted threshold leaves it (design notes).
   * - R14
     - A layout fault caught only by the list it edits.
     - medium
     - Centroids from the written GDS, devices grouped by extracted drain net; the fault
       exchanges the drain vias of REF (1,1) and OUT (1,2) in the script.
     - The fault in signoff/mirror.toml: LVS must match and the centroid row fail.
     - Caught (F): centroid offset 0.875 um against 0.01 um, with LVS matching; the
       drawn core gives 0.000 um.
   * - R15
     - Dummy gates on the PG strap fail LVS.
     - low
     - The gate strap joins the active units only; dummies tie gate, source and drain to
       VDDA.
     - LVS in signoff/mirror.toml.
     - Met (F): 50 devices and 5 ports match.
   * - R16
     - The plan's 15 ns gap plus 35 ns of settling overrun the 48 ns low phase.
     - low
     - Gap budget 5 to 13 ns; row column_gap_max tightened to 13 ns.
     - read, five corners.
     - Met (F): gap_max_ns at most 10.51 (ss_cold).
   * - R17
     - Power-down during a load was never simulated.
     - high
     - The runs of "Power-down during a load": PD mid-bit in read_b at every corner, pd_load
       in a column gap and at a strobe at ff_hot and ss_cold.
     - read_b and pd_load (project rows read_b_fuse_voltage, read_b_ready_fall,
       pd_load_fuse_voltage, pd_load_ready_fall).
     - Met (F): read_b reads pattern B with no error after the power-down at every corner;
       peak \|V(FS)\| 0.2491 V (ff_hot) over both power-downs and wakes; READY low within
       0.642 ns (tt) of PD; pd_load keeps READY low throughout and its peak, 0.2491 V, is the
       first open bit of the wake. After PD the fuse nodes stay within -42 and +3 mV, except
       a site selected at the strobe, which starts from its read level (0.240 V at ff_hot)
       and decays (S, waveforms of pd_load written out in a copy of the run).
   * - R18
     - The threshold was never run in mismatch.
     - medium
     - Static threshold with 30 fixed-seed samples at tt in CI (row threshold_mismatch),
       recorded at sf_cold and fs_hot.
     - threshold_static, 30 samples.
     - Met: every sample within 1.4 to 2.8 kohm, 1839.5 to 2092.3 ohm at tt (F). The spread
       is larger than the plan's budget: see "Threshold in mismatch" below. The offset
       sigmas at tt (G, 30 samples each, stretch rows against the budget): read clamp 6.22 mV
       and replica clamp 4.64 mV against 2 mV, comparator 4.29 mV against 3 mV. The model's
       yield sweep with these draws finds no bit error at any corner (Y, doc/yield.md).
   * - R19
     - A stalled simulation is read as a result: ngspice exits 0 after "Timestep too small",
       and cmp_offset's bisection took the last point of whatever ran.
     - high
     - Every deck whose figure rests on a transient checks its end time and quits with an
       error line before any figure; the readers fail on "Timestep too small",
       "simulation(s) aborted" and "singular matrix" as on "error".
     - tests/test_logs.py feeds each reader such a log (must fail); pd with its check forced
       to fire in a scratch copy.
     - Met: every reader fails on each log; signoff reports the forced pd run as "not
       measured", not as zero (S2). Two benches were then found resting on operating points
       that only gmin stepping solved (the mirror block run, threshold at sf_cold with the
       drawn blocks); both now solve without the warning (design notes).
   * - R20
     - SA_Q floats into the always-on VDDD domain while VDDA decays after a power-down.
     - high
     - SA_Q = NOR(QB, ENB), low while EN is low, and an NMOS on SA_Q gated by the header gate
       HG (on VDD).
     - read_b prints sa_q_pd_max_mv (project row sa_q_held, 50 mV, every corner).
     - Met (H): sa_q_pd_max_mv 0.00 at every corner but ff_hot (0.01). Before the hold, 1046 to 1223 mV (read_b, S2).
   * - R21
     - The header drop misses its 30 mV budget: 36.65 mV at tt (G).
     - medium
     - Header 88/0.3 um, the NMOS of its gate buffer 1/0.13 um (it leaked 46 nA at 0.2 um),
       decoupling 21 pF.
     - load prints vdda_drop_mv (project row vdda_drop, 30 mV at tt); pd at ff_hot.
     - Met (H): vdda_drop_mv 28.52 at tt; pd 177.71 nA at ff_hot. The headroom stack of R9 at the loaded VDDA (S2, strobe of a
       threshold step): PG 0.473 V at ss_cold and 0.530 V at fs_hot, read CG vds 0.275 and
       0.318 V, comparator pair Vsg 0.577 and 0.512 V, tail drop 17.5 and 20.3 mV; with
       the bleeds tripled PG loses 15 mV at ss_cold and the CG 28 mV of margin at fs_hot.
       Every line of R9 holds.
   * - R22
     - An open fuse leaves the read OTA at its output floor, so RBL rests 25 to 33 mV above
       VREF at the hot corners.
     - high
     - Both CGs at minimum L (the halo lifts VGM about 90 mV), bleeds 30 and 7.5 uA, followers
       36/0.6 um, tail five units (one table in the design notes).
     - rbl_at_strobe at every corner; VGM's margin over the floor at the five corners and
       ff, 1.08 V, 125 C, rppd wcs.
     - Met: margin 221, 337, 83, 356, 63 mV and 82 mV at the crossing (S2, was -73 mV at
       ff_hot and -94 mV at fs_hot). rbl_at_strobe 1.265, 8.445, 9.636, 5.842, 2.466 mV (H; 1.42, 8.60, 9.33, 5.96,
       2.79 mV on the schematic OTA, S2). Its out-of-reach list is gone.
   * - R23
     - The clamp offsets set the threshold spread: 6.22 and 4.64 mV, 3.33 %.
     - high
     - OTA pair 5.6/2.8 um (16 um^2), load 6/2.25 um, followers 36/0.6 um.
     - threshold_sigma, now a gate at 2 % with a stretch row at 1.5 %; the offset rows.
     - Met (H): threshold sigma 1.456 % (stretch 1.5 % met too); clamp offset sigma 1.559 mV
       (read) and 1.806 mV (replica), the 2 mV stretch rows met. Before the OTA was drawn:
       1.335 %, 1.692 and 1.986 mV (S2).
   * - R24
     - The model's load current leaves out the comparator and the drivers: 230.9 against
       273.2 uA.
     - low
     - Their block currents from benches/load_blocks.sp, added to I_LOAD.
     - The datasheet gives both figures with their runs.
     - Done, and the gap stays: they add 6.85 uA (237.74 uA against 275.10 uA, S2). The rest
       is the mirror's current at an intact bit, a second forced point not built (design
       notes).
       Since the margin stage the model carries the load bench's figure (303.8 uA at tt, L)
       as I_LOAD and the pd bench's as I_PD; load_blocks.sp left the threshold bench for
       CI's time and stays a review bench.
   * - R25
     - One via feeds each row's gate strap in the core.
     - medium
     - Two Via1 cuts on a 0.8 um Metal2 stub; the centroid bench counts 49 units, 24 ring
       dummies on VDDA and one orientation.
     - DRC and LVS of the core; the centroid bench, with pytest cases of each miscount.
     - Met (H): SIGNOFF PASS for mirror, 49 units and 24 dummies counted.
   * - R26
     - "After extraction" means capacitance only.
     - low
     - README and datasheet say so; the design notes keep a hand estimate of the wiring's
       resistance on the ratio.
     - The estimate.
     - Done: -0.007 % (-0.008 % at high sheet values), twice the earlier 0.0035 %.
   * - R27
     - WL and COL are shown glitch-free in RTL only.
     - medium
     - The sequencer's benches on the routed netlist; a structural check that each select,
       enable and mode output comes from one flop through buffers only.
     - seq_gate (both benches on 6_final.v with the flow's SDF, slow and fast);
       flow.unregistered_outputs; the planted fault seq_wl_decoded.
     - Met (L): 0 failures and 0 unknown outputs at both corners; 0 unregistered outputs.
       The mutant of the case passes the timing simulation (delays swallow its pulses) and
       fails the structural check with 16 outputs (``make fault-registered``, S3), so the
       check is the row that guards it.
   * - R28
     - Comments that their decks contradict.
     - low
     - Each comment says what its run shows.
     - Reading the cells against their runs.
     - Done: VGM climb (120 to 150 mV/ns, 10 to 90 %), follower current 13.3 uA, the
       followers' width lowering the tail, the header (54 ohm, 21 pF), the unit's gm/Id 8.8.
   * - R29
     - The planned clock gate closes too early and has no reset.
     - medium
     - Gate (sg13g2_lgcp_1) opens for the synchroniser's last edge and closes after
       header-off; every enable stays in the D logic.
     - Both sequencer benches at gate level with CLK low, high and unknown through the PD
       release and 20 ns PD pulses in a high phase; seq_idle_current; slack re-timed.
     - Met (L): seq_gate 0 and 0; idle VDDD current 2.79 uA against 70.5 uA before (5 uA
       row); slack 0.196 ns at slow, 0.142 ns at fast; CLK to the last WL or COL change
       1.602 ns at slow, which leaves about 36.7 ns of the ss_cold settling (row 35 ns).
   * - R30
     - Each fix of the open-fuse floor costs what another row needs.
     - medium
     - Sized in one table: bleed, CG, followers, row 5, the crossing.
     - The table in the design notes; rbl_at_strobe.
     - Met: load 291.74 uA against 320 uA at tt (H); the read CG keeps 150 mV over vdsat at 130 uA
       at ss_cold, and 107 mV at margin-low's 150 uA (S3, clamp_op with mr=1).
   * - R31
     - A larger comparator pair widens the kick-back spread.
     - medium
     - The pair stays 4/0.2 um; the canceller 1.58/0.25 um, bisected at every corner.
     - The +-3 mV test at five corners and the crossings, with SN's impedance.
     - Met: every decision right, offsets -0.90 to +1.66 mV (S2, schematic);
       crossing_comparator closed. Offset sigma 4.56 mV (S2), 3.963 mV on the drawn comparator (H), against the
       3 mV stretch row.
   * - R32
     - A 1 kohm margin-low reads legal intact fuses as blown.
     - high
     - Margin-low at 1.33 kohm (R_ML = 16 k), its row fuse-referred.
     - margin_low_threshold at every corner; margin_decisions with a 500 ohm fuse at every
       corner.
     - Met (L): the fuse's share of margin-low's threshold is 825.5 ohm at sf_cold (its
       lowest) against 700; the 500 ohm fuse reads 0 at every corner (margin_decisions).
   * - R33
     - Whole margin reads in CI would overrun its time.
     - medium
     - Short strobed margin bench in CI, whole reads by make review; each 30-sample run once.
     - CI's time.
     - Met: margin_decisions (about 2 minutes a corner in CI) and threshold_margin in CI, the
       four whole margin reads by ``make review-margin`` (R3: 0 bit errors); CI's time in L
       is below, 26.4 minutes and 161.9 CPU-minutes.

   * - E1
     - Row 5 counts VDDD too: 303.82 plus 79.41 uA at tt.
     - high
     - Gated control, word-line and Q flops; SN-to-PG resistor 60 kohm; five settle cycles.
     - load (VDD and VDDD) at tt.
     - Met: 304.07 uA (P3).
   * - E2
     - SDC and datasheet gave strobe-to-SA_Q from the undrawn comparator; drawn, it exceeds 5 ns at ss_cold.
     - low
     - Words corrected; input delay kept.
     - None (documents).
     - Done.

Whole margin reads
------------------

``make review-margin`` (R3, on the tree of L): the whole macro with the sequencer under
d_cosim reads benches/patterns/read_margin.csv (28 intact fuses of 500 ohm or rsil, 36 blown
of 5 kohm or 1 Gohm) in each margin mode, at tt and at the corner where the mode's static
threshold lies nearest a legal fuse (schematic, benches/review.toml; post_read.py --mode
checks ML and MH at every strobe):

================ ======= ========== ========= ========= ============= =========== ============
bench            corner  bit errors wake (us) vfuse (V) gap (ns)      settle (ns) rbl_err (mV)
================ ======= ========== ========= ========= ============= =========== ============
read_margin_low  tt      0          7.0998    0.2156    7.239 / 7.401 40.312      1.124
read_margin_low  sf_cold 0          7.0998    0.2131    7.140 / 7.304 40.375      5.709
read_margin_high tt      0          7.0998    0.2155    7.279 / 7.399 40.308      1.805
read_margin_high fs_hot  0          7.0999    0.2117    7.965 / 8.120 39.550      2.855
================ ======= ========== ========= ========= ============= =========== ============

The same four runs on an earlier tree (b24ceb3, the margin-low switch still at R_ML's lower
end) read the same, to the last digit or two. R4, on the tree of P3 (60 kohm SN-to-PG
resistor, five settle cycles):

================ ======= ========== ========= ========= ============= =========== ============
bench            corner  bit errors wake (us) vfuse (V) gap (ns)      settle (ns) rbl_err (mV)
================ ======= ========== ========= ========= ============= =========== ============
read_margin_low  tt      0          7.1998    0.2157    7.257 / 7.401 40.308      1.046
read_margin_low  sf_cold 0          7.1998    0.2131    7.156 / 7.304 40.382      5.670
read_margin_high tt      0          7.1999    0.2157    7.299 / 7.398 40.304      1.325
read_margin_high fs_hot  0          7.1999    0.2119    7.987 / 8.120 39.554      2.376
================ ======= ========== ========= ========= ============= =========== ============

At reltol 5e-4 (tree of P2) the margin-low read at sf_cold stopped on "Timestep too small"
at 5.5 us, and the other three read 0 bit errors.

Threshold in mismatch
---------------------

The static threshold (V(SN) = V(PG) in DC, fuse swept) with 30 fixed-seed samples, run
``signoff sim signoff/numbr.toml threshold_static --corner C --samples 30``, schematic:

======== ================ =============== ===============================================
corner   threshold (ohm)  sigma / mean    run
======== ================ =============== ===============================================
tt       1839.5 to 2092.3 3.33 %          F, core extracted, 10 ohm sweep steps
tt       1868.6 to 2122.8 3.63 %          S, schematic core, 5 ohm steps
sf_cold  from 1669.5      3.67 to 3.72 %  S, schematic core, 5 ohm steps, both corners
fs_hot   up to 2375.6     (both corners)  S, as sf_cold
======== ================ =============== ===============================================

The two tt runs draw different mismatch: every device of the extracted core is its own
instance with its own name, so its draws differ from those of the schematic's units.

Every sample holds the specification's 1.4 to 2.8 kohm. The spread comes from the read
clamp's offset: V(RBL) - VREF has a sigma of 5.5 mV at tt, against the 2 mV that the plan's
threshold budget took per clamp (1.6 % in all). The stretch row threshold_sigma prints it
against that budget (2 %) and gates nothing.

Rows 1 and 2 before and after extraction
----------------------------------------

Before: the schematic core with its three estimated wire loads (60 fF on PG, 40 fF on OUT,
20 fF on RTOP). After: the extracted core (104.1 fF of wiring on PG, 80.2 fF on OUT, each
counting the 31.4 fF between them), with estimates of 20 fF on PG and on RTOP for the runs
between blocks in numbr_analog.

================================ ============================ ============================
figure                           before (schematic core)      after (extracted core)
================================ ============================ ============================
threshold, strobed (row 1)       1754.1 (sf_cold) to 2234.4   1755.9 (sf_cold) to 2244.4
                                 (fs_hot) ohm, F0             (fs_hot) ohm, F
static threshold at tt           1976.5 ohm, S                1976.5 ohm, F
mirror ratio error (row 2)       0.0017 % (3.99993), F0       0.0017 % (3.99993), F and the
                                                              mirror configuration
mirror sigma / mean (row 2)      0.281 %, F0                  0.265 %, F
threshold sigma / mean at tt     3.63 %, S                    3.33 %, F
================================ ============================ ============================

The extraction holds capacitance only, so the DC figures (static threshold, mirror ratio)
cannot move and did not. The strobed threshold also changed bench (see "CI time"), so its
0.45 % at fs_hot is not the extraction's alone. The sigmas differ by their draws: the
extracted devices are new instances with their own mismatch draws.

CI time
-------

The whole clean-clone ``.ci/run`` (empty HOME, ``time bash .ci/run``, 8 cores, nothing else
running unless the row says so):

================================ ========= =============== ===============================
run                              wall time CPU, user + sys result
================================ ========= =============== ===============================
previous stage, 8 jobs           22 min    160 min         SIGNOFF OPEN (fewer benches)
this stage, first try, 8 jobs    27.3 min  185.4 min       SIGNOFF FAIL: threshold stopped
                                                           at ss_cold (design notes)
this stage, F (4c2b7f2), 6 jobs  24.3 min  139.1 min       SIGNOFF PASS mirror, SIGNOFF
                                                           OPEN numbr, exit 0
again on ce71f67, 6 jobs         20.8 min  117.3 min       the same, every figure of
                                                           numbr the same as in F
model and flow, 164de07, 6 jobs  30.3 min  139.6 min       SIGNOFF PASS mirror, SIGNOFF
                                                           OPEN numbr, exit 0; over the
                                                           30 minutes
threshold passes apart, ef574da  26.1 min  140.6 min       the same verdicts and figures
G (16f51f1), 6 jobs              26.7 min  144.6 min       the same verdicts; every figure
                                                           as in the run of ef574da
after the review, 3af1707        26.1 min  141.5 min       the same verdicts and figures
                                                           as G; pytest 120 passed
H (190b7e8), 6 jobs, drawn OTA   27.2 min  120.4 min       SIGNOFF PASS for comparator,
and comparator                                             mirror, numbr and ota5t;
                                                           pytest 162 passed; two
                                                           helpers' ngspice runs beside
                                                           it for its first 20 minutes
again on 3db3a3a (documents      21.3 min  110.9 min       the same verdicts; every row's
since H), 6 jobs                                           figure as in H; one helper's
                                                           two runs beside it
J (dbb2efc), margin stage, 6     34.5 min  174.3 min       SIGNOFF FAIL numbr: threshold
jobs, nothing beside it                                    voided at tt (a singular
                                                           matrix inside R_ML), pd_load's
                                                           new parameter unread, a fault
                                                           run that could not simulate;
                                                           PASS comparator, mirror; over
                                                           the 30 minutes
K (866a1b3), 6 jobs, nothing     34.7 min  174.3 min       every row met; SIGNOFF FAIL
beside it                                                  numbr: the faulted threshold
                                                           left margin-high's sweep; over
                                                           the 30 minutes
L (1e15372), 7 jobs, the blocks' 26.4 min  161.9 min       SIGNOFF PASS for comparator,
sign-off beside the flow,                                  mirror, numbr and ota5t; every
nothing else beside it                                     row met, every fault caught;
                                                           pytest 216 passed
M (f733792), review pass, 7 jobs 26.1 min  155.7 min       SIGNOFF FAIL numbr: one
                                                           margin_decisions step at
                                                           sf_cold stalled with ML and MH
                                                           through 1 kohm (design notes)
N (the fix of M), 7 jobs         26.5 min  160.2 min       SIGNOFF PASS for all four; every
                                                           row's and fault's figure as in
                                                           L; pytest 217 passed
P1 (080ae2e), load-current       34.8 min  209.3 min       SIGNOFF FAIL numbr: the READY
stage, 7 jobs                                              fault's patch did not apply;
                                                           every row met; over the 30
                                                           minutes and 180 CPU-minutes
P2 (36d2a30), reltol 5e-4 in     35.9 min  200.8 min       SIGNOFF PASS for all four; every
the whole-circuit decks, 7 jobs                            row met, every fault caught;
                                                           pytest 247 passed; over the 30
                                                           minutes and 180 CPU-minutes
P3 (5a27834), reltol 1e-4 again, 39.7 min  235.8 min       SIGNOFF PASS for all four; every
7 jobs                                                     row met, every fault caught;
                                                           pytest 247 passed; over the 30
                                                           minutes and 180 CPU-minutes
================================ ========= =============== ===============================

P1 to P3 ran on a machine that took 178 s for margin_decisions at tt alone, on this tree and
on the tree before the load-current stage alike, against the 90 to 106 s a corner that the
design notes give for the margin stage, and P3 ran the same work as P1 about a seventh slower
still. In P3 the spec check took 1790 s and the faults 336 s: the eleven whole-circuit runs
(728 to 910 s each) fill two rounds of seven jobs, margin_decisions took 165 to 194 s a corner,
and the model fault reruns the threshold bench at five corners two at a time. reltol 5e-4 in
the whole-circuit decks (P2) saved 8.5 CPU-minutes but stopped the margin-low read at sf_cold
(R4), at 1e-3 read at ss_cold stopped too, and KLU logged a singular matrix on a noise node,
so none is used. CI's time stays on signoff/pending.

The margin stage (J, K, L) added threshold_margin, margin_sw and margin_decisions at five
corners, the gate-level benches and the idle-current dump, and the model's two margin modes
in the threshold bench. J and K ran six sign-off jobs and took 34.5 and 34.7 minutes. From
the run folders' times the sign-off was busy on all six jobs for its 24 to 25 minutes, so
the time went down only with the work: the sequencer's new rows run once rather than at five
analog corners, the model's supply-current block runs (113 s of the threshold bench's block
chain at tt) left the threshold bench, margin_decisions stops 12 ns after its strobe, the DC
sweeps of the threshold benches take 20 ohm steps, the comparator offset stops at 0.31 mV,
pd_load ends 500 ns after PD, and the fault that decodes the word lines after the flops
(a whole ORFS run) moved to ``make fault-registered`` outside CI (caught: 16 unregistered
outputs, S3). L also runs seven sign-off jobs on eight cores, the three drawn blocks' sign-off
beside the flow and the tests beside the macro's sign-off (``make check`` runs ``make -j3``).

Run H added the configurations of the drawn OTA and comparator (DRC, LVS, extraction, the
centroid row and a fault each, under 25 s together), their extraction in every bench of
numbr.toml, 600 ns more of read_b after its last power-down, and the block run of the
comparator and drivers in the threshold bench. G's times were taken on an earlier machine of
this kind, so the two CPU figures are not compared here. H was not rerun on an idle machine,
so its wall time carries the load of up to four other ngspice runs that shared the cores.

Drawn blocks, before and after
------------------------------

Before: the resized OTA and the new comparator as schematics, the core extracted (S2,
``signoff sim signoff/numbr.toml BENCH``; the comparator's mismatch run on its own cell of that
stage). After: the OTA and the comparator extracted too (H).

========================== ================================ ================================
figure                     before (S2)                      after (H)
========================== ================================ ================================
threshold, strobed (ohm)   1748.8 (sf_cold) to 2214.6       1755.0 (sf_cold) to 2240.0
                           (fs_hot); tt 1956.6              (fs_hot); tt 1958.3
strobe_shift (%)           0.095 to 1.078                   0.558 to 1.075
model_error (%)            0.168 to 1.068                   0.782 to 1.207
threshold sigma (%)        1.335                            1.456
clamp offset sigma (mV)    1.692 read, 1.986 replica        1.559 read, 1.806 replica
comparator offset sigma    4.56 mV                          3.963 mV
rbl_at_strobe (mV)         1.309, 8.530, 9.419, 5.852,      1.265, 8.445, 9.636, 5.842,
                           2.600                            2.466
stab_read at 1 Gohm (deg)  65.60 (fs_hot) to 72.18          64.42 (fs_hot) to 69.74
stab_replica (deg)         65.28 to 67.33                   65.57 to 67.32
========================== ================================ ================================

The drawn OTA's first wiring ran every Metal2 track across the block and put about 70 fF on
each follower's source node, which took strobe_shift at fs_hot to 2.987 % (over its 2 % row);
the committed drawing trims tracks and straps to their nets. rbl_at_strobe keeps 0.36 mV of
margin at ff_hot.

The model's stage added the sequencer's flow (2.3 min of wall time before the sign-off, 3.6
CPU-minutes), the block runs and the model in the threshold bench, the offset draws (30
samples each of clamp_offset and cmp_offset) and the model fault, which reruns the threshold
bench at five corners. In the run of 164de07 signoff ran that fault's five corners two at a
time, 127 to 193 s each, and the faults took 423 s. The threshold bench now runs its two
strobed passes as two ngspice runs beside its block runs, 120 to 128 s a corner in G with
six jobs beside it, and the faults took 216 s. numbr's spec check took 1227 s in G.

Eight ngspice runs on eight cores cost more CPU time each than one alone: eight copies of one
threshold_static sample took 12.3 s of CPU each against 7.9 s alone, six took 10.5 s and four
9.6 s. The sign-off therefore ran ``nproc - 2`` jobs from six cores up (all cores below),
which cut the CPU time by about a sixth for a minute or two of wall time. With the margin
benches six jobs took the whole run past 30 minutes (J, K), so from L it runs ``nproc - 1``
jobs from six cores up: 161.9 CPU-minutes, against 174.3 for K with six, once the work above
was cut as well. On two cores the same work is about 160 CPU-minutes at two jobs, about 80
to 90 minutes of wall time (an estimate, not run), inside the 120 minutes of a CI run.

Wall time of each bench at one corner in F (six jobs side by side, from the run folders'
file times): read 698 s (tt), read_b 605 s (tt), load 704 s (tt), threshold 144 s (tt),
pd_load 69 s (ff_hot, each case), pd 22 s (ff_hot), threshold_static 6 s a sample, mirror,
stab_read and stab_replica about 1 s each; the mirror configuration with DRC, LVS, the
extraction and both faults 17 s. The sign-off's spec check of numbr took 1420 s of the 24.3
minutes.

The changes, before and after at tt and the worst corner. Before: F0 (0.2 ns step ceiling,
PD released at 1 us, bisection from 1 to 4 kohm to 0.25 % at a 0.1 ns ceiling). After, for
read and load: ``signoff sim`` of the same schematic with only the step ceiling and the
lead-in changed (S). After, for threshold: F, which also has the 10 ns lead-in of each
bisection step and the core extracted.

================ ======== ============================ ============================
bench            corner   before (F0)                  after
================ ======== ============================ ============================
read             tt       vfuse 0.2284 V, gap 7.241 /  vfuse 0.2283 V, gap 7.241 /
                          7.423 ns, settle 40.285 ns,  7.422 ns, settle 40.294 ns,
                          rbl 9.37 mV, 0 errors        rbl 9.367 mV, 0 errors (S)
read             ff_hot   vfuse 0.2491 V, gap 5.675 /  vfuse 0.2491 V, gap 5.675 /
                          5.835 ns, settle 41.932 ns,  5.835 ns, settle 41.927 ns,
                          rbl 32.74 mV, 0 errors       rbl 32.739 mV, 0 errors (S)
load             tt       272.95 uA, drop 36.45 mV     272.87 uA, drop 36.452 mV (S)
threshold        tt       1960.1 / 1962.4 ohm,         1963.5 / 1970.9 ohm, static
                          shift 0.830 %                1976.5 ohm, shift 0.662 % (F)
threshold        fs_hot   up to 2234.4 ohm,            2244.4 / 2236.9 ohm, static
                          shift 0.849 %                2215.6 ohm, shift 1.299 % (F)
================ ======== ============================ ============================

Every figure of read and load is the same to within its last digit or two. The strobed
threshold is now known to +-0.22 % (the geometric mean of a bracket of 0.44 %); it moved by
up to 0.45 %, about one bracket step, and strobe_shift, the difference of two such figures,
by up to 0.45 points against its 2 % row. The step ceiling alone did not move it: with 0.1 ns
and 1 ns the bisection made exactly the same decisions at tt and fs_hot (S). The static
threshold, a DC figure, did not move (1976.5 ohm at tt, 2215.6 ohm at fs_hot).
