# Numbr design notes

Each design failure met while building the macro: symptom, cause, fix, and the run that
showed it. Runs are `signoff sim CONFIG BENCH --corner C` unless said otherwise; their
folders are under build/signoff/ and are not committed.

## Comparator: kick-back on the sense node read as a 40 mV offset

- Symptom: with the macro's input impedances (SN about 50 fF fed through 100 kohm, PG 3 pF),
  the comparator decided 1 for SN up to about 40 mV below PG.
- Cause: when SA_CLK rises, the tail node and the D nodes of the PMOS-input StrongARM jump and
  push charge into both gates through Cgs and Cgd. PG (3 pF) hardly moves; SN (50 fF) rises
  by about 40 mV before the decision.
- Fix: a PMOS of the pair's type on each input, source and drain on CKN, inverted while CKN is
  high, releases its channel charge onto the gate as CKN falls. Width 1.75 um, found by
  bisection of the offset: -3 to +2.5 mV over the five corners (2 um gave +1.4 to +6 mV).
- Run: benches/comparator_offset.sp (offset_mv; -0.14 mV at tt) and benches/comparator.sp
  (no decision error at +-3 mV and +-300 mV, five corners), both in benches/review.toml.

## Sequencer under d_cosim: lost output changes and wide ports

- Symptom: in runs of benches/seq_cosim.sp without a start-up file, EN never rose and the first
  strobe and the first COL1 were missing (q_errors = 10, no READY). A single 88-bit output port
  read as all zeros in SPICE.
- Cause: ngspice's d_cosim keeps the last value sent on each output in event memory that is not
  initialised, so a first real change equal to the stale entry is lost; its Icarus shim holds a
  port's value in one 32-bit word.
- Fix: the wrapper rtl/numbr_seq_cosim.sv drives every output Z for the first 1 ps (the bridge
  reads Z as 0, so nothing moves in SPICE) and splits the output vector over three ports of at
  most 32 bits; SPICE still sees one input and one output vector.
- Run: benches/seq_cosim.sp at tt and ss_cold: t_ready_us = 7.6998, q_errors = 0,
  pd_clear_errors = 0, with no init file, an empty one and signoff's.

## Power-down order

- Symptom (by reading): the architecture turns WL and COL off, then EN, then the header; the
  sequencer clears all of its flops at once on PD, so HDR_N rises with the rest.
- Cause: an asynchronous clear has no order of its own.
- Fix: kept the simultaneous clear (PD must work with the clock stopped); the order is held
  by the analog side: WL and COL fall within their drivers' delay (under 1 ns) while VDDA
  decays through its 15 pF of decoupling over far longer.
- Run: read_b raises PD 30 ns into bit 2 and again after READY, at every corner, and pd_load
  raises it inside a column gap and at a strobe at ff_hot and ss_cold (every fuse open). No
  bit error in the read that follows, READY low within 0.49 ns, peak |V(FS)| 0.2491 V at
  ff_hot, set by the first open bit of the wake and not by the power-down. After PD the
  fuse nodes stay between -42 and +3 mV, except a site that is selected when PD rises at a
  strobe, which starts from the 0.240 V of its read and only decays (ff_hot; 0.209 V at
  ss_cold). Figures from the runs `signoff sim signoff/numbr.toml read_b|pd_load --corner C`
  with the core extracted.

## Threshold bench: every bisection step read as "blown"

- Symptom: the threshold bench's pass/fail decisions did not follow V(SN) against V(PG) at
  the strobe, so the bisection did not close on the threshold.
- Cause: in an ngspice control block, `let x = a > b` is a command with an output
  redirection: the shell takes `> b` as a file to write, and the comparison never runs.
- Fix: comparisons in `let` written with `gt` and `lt` (`if` conditions parse `<` and `>`
  correctly; a small deck with both orders of two unequal values showed it); the pass loop
  over the two preceding bits is a numeric `foreach`.
- Run: threshold at all five corners afterwards (45 ns low phase): rth_ohm 1747 (sf_cold) to
  2247 ohm (fs_hot), within 1.41% of the same bench's static threshold (DC sweep to V(SN) = V(PG)).

## Column gap and settling did not fit a 45 ns clock low phase

- Symptom: the read at ss_cold left 34.0 ns from the end of the longest gap (10.3 ns) to the
  strobe, under the 35 ns settling budget, with the clock low for 45 ns.
- Cause: the gap is made by the column drivers' rppd-cmim delay, which is longest at ss_cold
  (cold rppd, slow NMOS); 45 ns left too little for gap plus settling.
- Fix: the shortest CLK low phase is 48 ns (Pins), the benches run at 48 ns low and 52 ns high;
  the project rows column_gap, column_gap_max and settle_time read the figures off every read.
- Run: read at ss_cold with 45 ns low: gap_max_ns 10.55, settle_min_ns 34.05; the figures at
  48 ns are in the README's table.

## RBL error at the strobe: blown bits only

- Symptom: rbl_err_mv taken over every strobe of the read failed at every corner, set by
  the intact bits.
- Cause: an intact fuse asks 0.2 V / 0.5 to 1 kohm = 200 to 400 uA, far more than the 110 uA
  that the mirror's output gives at threshold: SN falls to VSS, the CG enters triode and RBL
  sits below VREF. That is the decision working, not a clamp error.
- Fix: post_read.py takes rbl_err_mv over the strobes of bits that read blown by the pattern
  (5 kohm and 1 Gohm) and prints the intact bits' figure as rbl_intact_mv beside it. The row
  rbl_at_strobe says so.
- Run: pytest tests/test_read_meas.py (intact bits 150 and 60 mV low, blown bits 3 mV high
  and 7 mV low, in both orders, must give 7 mV); read at tt (45 ns low): 9.3 mV on blown
  bits.

## Read clamp OTA: systematic offset of the five-transistor OTA

- Symptom: clamp_op puts RBL 2.1 mV (tt), -8.6 mV (ss_cold), 13.9 mV (ff_hot) from VREF at
  threshold current, against 2 mV; on an open fuse at ff_hot the read leaves RBL about 30 mV
  above VREF at the strobe (rbl_at_strobe, 10 mV).
- Cause: the OTA's offset is (V(OUT) - V(DP)) / A with A about 18 to 25: the mirror diode sits
  at VDDA - Vsg while OUT follows the clamp gate, 0.32 V (open fuse, ff_hot) to 0.75 V
  (threshold, ss_cold). The lv NMOS has gds/I of 0.5 to 1 /V at these drains, so a 5T OTA of
  sensible size cannot reach the gain of 60 that 10 mV needs over a 0.6 V output swing.
  The replica OTA has the same offset within 0.5 mV at threshold (VGM = VGR there), so R_TH
  does not move: rth_static stays within 1.5% of R_REF / 4 at tt.
- Attempts (clamp_op at all five corners each, in a scratch copy; none committed):
  1. pair and load at L = 2 and 4 um: gain 25 to 31, error 6 to 11 mV at ff_hot, -6 to -9 mV
     at ss_cold; at fs_hot the load left saturation.
  2. PMOS low-voltage cascode load on the long pair: 3 to 12 mV; the pair's drain-voltage
     imbalance remains.
  3. telescopic (NMOS cascodes) and folded cascode (PMOS fold, NMOS low-voltage cascode
     mirror): under 1 mV at tt (folded: -0.6 mV), but the NMOS cascode finds no headroom under
     VGM at the hot corners (5 mV at ff_hot, cascode in triode), the folded cascode adds about
     40 uA to the load (near the 320 uA row) and the specification's read clamp is a
     five-transistor OTA.
- Status: the 5T stays; finding R1 (2 mV) and the row rbl_at_strobe stay open, with the
  figures in doc/design_review.rst and on signoff/pending.

## Fuse node kicked up by a rising word line

- Symptom: read at ss_cold and sf_cold gave vfuse_peak_v 0.261 and 0.264 V: the locked
  0.3 V was met, the plan's 0.25 V (design review R2) was not. At sf_cold the peak was on site
  11 (1 Gohm, row 2, column 3), 0.256 V, at the falling edge where the read moved from site 7
  (row 1, column 3) to site 8 (row 2, column 0).
- Cause: the keepers' gate was WLB, the first inverter of the word-line driver, so a newly
  selected row's keepers turned off about one inverter delay before its WL rose. The blown
  fuse node then floated, and the rising WL coupled onto it through the select's gate
  overlap; at sf_cold (slow NMOS) WL rose to about 0.6 V before the select conducted and let
  BL3 (still near VREF from site 7, its column turning off in the same edge) take the node.
- Fix: each row's keepers take KB = NAND(WLI, WL): they turn off only once WL is high, and
  turn on as soon as WLI falls, before WL falls, so the hold on a falling word line (R6)
  stays as it was. Four 0.5/0.13 um devices per row.
- Run: read at sf_cold to 3.6 us in a scratch copy with V(FS11), V(BL3), WL2, WLB2 and the
  column drives written out: site 11 peaked 0.212 V instead of 0.256 V; then read at all five
  corners (figures in the README's table).

## VDDA drop: peaks at every step

- Symptom: load gave vdda_drop_mv 53.6 at ss_cold and 69.6 at tt (the largest V(VDD) - V(VDDA)
  from 100 ns before the first strobe to READY), against the 30 mV budget of design review R8.
- Cause: a scratch copy of load at ss_cold to 3.2 us, with a 0 V source in each block's VDDA
  pin, showed 25 mV of steady drop while an intact bit is read (about 240 uA through the
  48/0.3 um header, about 100 ohm) and two short peaks per bit: about 54 mV in the 1 ns after
  each falling edge (word-line drivers up to 220 uA, column drivers and DIS up to 230 uA, the
  comparator's reset up to 170 uA) and 36 mV just after each strobe (the comparator's
  decision, up to 380 uA). The 3 pF of decoupling held VDDA for about 0.3 ns only.
- Attempts (same scratch run, ss_cold, to 3.2 us: the first 9 bits): decoupling 15 pF with the 48 um
  header: 35.8 mV; 15 pF and a 64/0.3 um header: 29.3 mV, pd at ff_hot 172 nA (row 200 nA).
- Fix: header 64/0.3 um, twenty 10/5 um NMOS gate capacitors (about 15 pF) on VDDA.
  Since commit 4c2b7f2 the twenty are one NMOS of twenty 10/5 um fingers: the same gate area
  and capacitance, and one device for ngspice to evaluate instead of twenty (load at tt
  273.22 uA and 36.65 mV against 272.87 uA and 36.45 mV before, F; pd unchanged at 171.98 nA).
- Run: load over the whole read: vdda_drop_mv 29.25 at ss_cold (`signoff sim`), 36.45 at tt
  (full sign-off run), where VDDA stays at 1.161 V or more; pd at ff_hot 171.98 nA.

## Threshold bench: ngspice stopped at ff_hot

- Symptom: threshold at ff_hot ended with "timestep too small" at node vdd; the other four
  corners ran.
- Cause: the bench fed the macro's VDD pin from an ideal source through 1 ohm with no
  capacitance on the pin, and one bisection step stalled at a strobe.
- Fix: 2 pF at the VDD pin (pad, ESD and supply wire; an estimate, written beside it in the
  deck).
- Run: threshold at all five corners: ff_hot 1799 to 1803 ohm with the 48 um header, and the
  figures in the README's table with the committed header.

## Comparator offset at a crossing corner

- Symptom: the comparator bench with the macro's input impedances (inputs alternating
  +-3 mV and +-300 mV) decided four of the -3 mV cycles as 1 at the crossing ff_hot_wcs (ff,
  1.32 V, 125 C, passives at wcs); no error at the five locked corners or the other three
  crossings.
- Cause: the kick-back cancellation leaves a systematic offset near 3 mV at the hot and cold
  ends (comparator_offset: -2.78 mV at ff_hot, -3.03 mV at ff_hot_wcs, +3.02 mV at
  ss_cold_bcs), so the +-3 mV test of design review R4 has no margin there. The 0.25 mV
  between ff_hot and ff_hot_wcs comes from the wire loads, the only passives of the bench.
- Fix: none yet; the case is on signoff/pending (crossing_comparator). In the read 3 mV is
  about 0.6 % of R_TH, because SN crosses PG by about 50 mV for a path 10 % off R_TH; the read
  itself was not run at the crossings.
- Run: `make crossings` (comparator and comparator_offset at ff_hot_wcs), doc/crossings.md.

## Threshold spread in mismatch above the budget

- Symptom: the static threshold with 30 fixed-seed samples at tt spreads 3.63 % (sigma over
  mean), against about 1.6 % in the plan's threshold budget (two clamp offsets of 2 mV sigma
  and a 0.6 % mirror).
- Cause: V(RBL) - VREF at the static threshold has a sigma of 5.5 mV over the samples, the
  read clamp's offset with its followers and pair in mismatch. Which devices set it is not
  measured yet; the clamps' own offset runs come with the model.
- Fix: none needed for row 1: every sample lies within 1.4 to 2.8 kohm, 1669.5 ohm at the
  lowest (sf_cold) and 2375.6 ohm at the highest (fs_hot). The spread is printed by the
  stretch row threshold_sigma.
- Run: `signoff sim signoff/numbr.toml threshold_static --corner tt --samples 30`, and at
  sf_cold and fs_hot (schematic core), recorded in doc/design_review.rst.

## Threshold bench: ngspice stopped at ss_cold after the step ceiling was raised

- Symptom: with the strobed bisection at a 1 ns step ceiling, the first step of the intact
  pass at ss_cold ended with "timestep too small" at node vdd, 9 ns after the bit before was
  made; the same deck ran at the other four corners, and every variant we tried by hand ran
  (0.5 ns ceiling, gmin 1e-13, a shunt on every node), as did the same step alone.
- Cause: not found. The VDD pin of the bench is a 1 ohm source with 2 pF, a 2 ps time
  constant, and the failure depends on the exact history of the run (the static sweep before
  it, the measures), which points at a numerical corner of the step control rather than the
  circuit.
- Fix: `rshunt=1e12` in the threshold decks' options: 1 Tohm from every node to ground, 0.2 pA
  at VREF, far below any current of the read path.
- Run: threshold at ss_cold in the first clean-clone CI run of this stage (failed) and in a
  copy of that run folder with each variant; then threshold at tt and ss_cold with the fix
  (`signoff sim signoff/numbr.toml threshold --corner tt,ss_cold`), and the full run.
