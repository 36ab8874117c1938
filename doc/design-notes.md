# Numbr design notes

Numbr reads 64 rsil fuses into the shadow register Q[63:0] after each release of
power-down, one fuse per 100 ns clock cycle. A bit reads blown when its path (fuse, select
and column transmission gate) is above R_TH = R_REF / 4, nominally 2 kohm. The read clamp
holds the read bit line RBL at VREF (0.2 V), and the mirror feeds the sense node SN with
four times the replica current VREF / R_REF. A path that takes more than that current pulls
SN below the mirror gate PG and reads intact, and a blown path leaves SN above PG.

Figures here name their run. H is the clean-clone `.ci/run` of commit 190b7e8 (the README's
results), G the same of commit 16f51f1 (before the OTA was resized and the OTA and comparator
were drawn), S a `signoff sim signoff/numbr.toml BENCH --corner C` of one bench in this tree,
S2 such runs while the OTA and comparator were resized, before they were drawn, and Y the
`make yield` of doc/yield.md. Figures of G and S are the schematic with the mirror core
extracted, figures of H the schematic with the core, the OTA and the comparator extracted,
unless said otherwise. "Scratch" runs were made in an uncommitted copy of the tree with the
one change named. S3 are the `signoff sim` runs and hand runs of the margin stage (the margin
modes, the clock gate, N_SETTLE at 4), made on its branches and on main before its clean-clone
run L; J, K and L are the clean-clone `.ci/run`s of that stage (L the last; J and K in
doc/design_review.rst, CI time). S4 are the `signoff sim` runs, scratch copies and scratch
flows of the load-current stage (row 5 with VDDD, the gated shadow register, the 60 kohm
SN-to-PG resistor, N_SETTLE at 5), and P1, P2 and P3 are its clean-clone `.ci/run`s (P3 the
last, whose figures the README gives).

## Fuse array and fuse bank

Site k = 4r + c sits in row r = k[5:2] and column c = k[1:0]. Each fuse runs from its site
node FS[k] to VSS, below its select, so an unselected fuse is isolated from the bit line.
The fuses are in fuse_bank (product netlist only), and the benches put bench resistors on
the sites instead.

| device | size | reason |
|---|---|---|
| fuse | rsil, w 0.5 um, l 2 um | 7 ohm/sq over four squares plus two silicided heads, about 45 ohm intact, far below the 500 ohm that the read allows |
| select | 6/0.13 um, 2 fingers | 217 ohm at ss_cold (VDDA 1.08 V, 106 uA, one DC run), so select and mux stay under 500 ohm, and the shortest L keeps the bit line's junction load low |
| keeper | 0.5/0.13 um | a 2 kohm hold on about 10 fF, and an off-leak under 5 nA against the 100 uA threshold current |
| word-line driver, stage 1 | 0.5/1 um (NMOS/PMOS) | drives stage 2 only |
| word-line driver, stage 2 | 1/2 um | four select gates (about 40 fF with wire) in about 100 ps |
| keeper gate NAND | 0.5/0.13 um, all four | drives four keeper gates (about 2 fF) |

Programming, which is not part of this macro, opens a link to 5 kohm to 1 Gohm. The word
lines carry 10 fF each (40 um of Metal1) and the bit lines 15 fF each (70 um of Metal2).

The keeper holds an unselected site at VSS so that a falling word line cannot kick a blown
fuse's node (design review R6). The hazard is the rising word line. Each row's keepers take
KB = NAND(WLI, WL), which falls only once WL is high, so a newly selected row's fuse nodes
stay at VSS until the selects conduct and cannot float while WL couples onto them. KB rises
as soon as WLI falls, before WL falls, so the hold on a falling word line is kept. With the
keepers on WLB a blown node reached 0.256 V at sf_cold (see the failure note below).

## Column mux

Each column takes the sequencer's one-hot COLI[c] on VDDA and makes a delayed copy DLY
through inverter a, an rppd of 33 kohm, a cmim of 300 fF and inverter b. COLB = NAND(COLI,
DLY) and COL = INV(COLB) drive the transmission gate from BL[c] to RBL, and COLB drives the
bit-line pull-down. A column therefore turns off within two gate delays of COLI falling but
on only about RC ln 2 = 7 ns after COLI rises. Each address step opens a gap of 5 to 13 ns
over the corners, set by the rppd (+-10 %) and the cmim rather than by transistor speed.

In the gap the bit lines are pulled to VSS and DIS = NOR(COL) is high, which holds the read
clamp's gate at a level where the clamp cannot conduct. RBL then approaches VREF from below
after each gap (design review R2, R3, R7).

| device | size | reason |
|---|---|---|
| TG NMOS | 8/0.13 um, 2 fingers | carries the read, 170 ohm at ss_cold at 0.2 V (one DC run) |
| TG PMOS | 8/0.13 um, 2 fingers | barely conducts at 0.2 V, but matches the NMOS's charge injection at the gate edges |
| bit-line pull-down | 1/0.13 um | 30 fF of bit line from 0.2 V to VSS in well under 1 ns |
| R | rppd 0.5 x 63.2 um | 33 kohm (260 ohm/sq and two 70 ohm heads), well above the inverter's on-resistance so that the gap rests on R and C |
| C | cmim 14 x 14 um | 300 fF at 1.5 fF/um^2 |
| inverter a | 1/2 um | drives R |
| inverter b | 0.5/1 um | senses the ramp at about VDDA/2 |
| NAND | 2/2 um, series NMOS 2 um | drives the TG PMOS gate, the pull-down, inverter c and the NOR |
| inverter c | 2/4 um | drives the TG NMOS gate (about 20 fF) in about 100 ps |
| DIS | NAND4 of COLB (NMOS stack 4 x 2 um) and a 1/2 um inverter | drives the clamp's DIS switch |

RBL carries 20 fF of wire (100 um of Metal2 to the read clamp).

## Clamps

Two clamps hold RBL and RTOP at VREF. In the read clamp an ota5t drives VGM, the gate of
the common-gate XCGM (drain SN, source RBL). In the replica clamp a second ota5t drives VGR,
the gate of XCGR (drain PG, source RTOP) across R_REF. XCGR is a quarter of XCGM (2
of its 8 fingers), so at threshold both run at the same current density and VGM = VGR.

### The OTA (ota5t)

Both inputs sit at 0.2 V, too low for an NMOS pair, and a PMOS-input OTA cannot lift the
clamp gate at sf_cold. Each input therefore drives a PMOS source follower that lifts it by one
Vsg (0.31 V at ff_hot to 0.46 V at ss_cold) onto the gate of an NMOS pair. The followers have
their bulk on their source, so they see no body effect and match whatever their n-well
potential. The pair works into a PMOS mirror, and OUT is the drain on the INN side, so OUT
rises while V(INN) < V(INP).

| port | use |
|---|---|
| INP, INN | inputs at 0.2 V (read clamp VREF and RBL, replica clamp VREF and RTOP) |
| OUT | clamp gate, VGM or VGR |
| VBN | NMOS bias gate, 2.5 uA per 8/2 um unit |
| VBP | PMOS bias gate, about 3.3 uA per 2/1 um unit at tt |
| VDDA, VSS | supply |

The cell was resized for matching and for the open fuse (design review R22, R23 and R30).
The offset is now set by area. The input pair has 16 um^2 of gate per device at W/L 2
(5.6/2.8 um), so its Vgs and with it the output floor stay where the old 2/1 um pair had
them. Pelgrom's law with the kit's A_VT of about 5.5 mV um predicts about 1.8 mV per clamp,
and 30 fixed-seed samples at tt gave 1.667 mV (read) and 1.744 mV (replica) against 6.22 and
4.64 mV before, with the static threshold's spread down from 3.33 % to 0.898 % (schematic,
before the OTA was drawn, `signoff sim --samples 30`).

- Followers 36/0.6 um in 8 fingers, 13.3 uA each at tt from four 2/1 um bias units. Their Vsg
  sets the tail node: wider followers lower LN and so the tail, which the open-fuse floor needs
  and the tail's headroom at ff_hot limits. At 32, 36 and 40 um the open-fuse margin at fs_hot
  was 56.5, 62.6 and 67.9 mV against 19.7, 13.4 and 8.0 mV of tail headroom at ff_hot, so
  36 um balances them.
- Mirror load 6/2.25 um (13.5 um^2, W/L 2.7). The five-transistor OTA's systematic offset is
  (V(OUT) - V(DP)) / A, and VGM is high at ss_cold and low at ff_hot. With a 3/1.5 um load the
  5 kohm bits at ss_cold missed rbl_at_strobe by 0.015 mV; W/L 2.7 moves the diode node up
  and balances ss_cold (-8.9 mV static) against ff_hot (+8.0 mV).
- Tail five 8/2 um units, 12.5 uA by design (13.1 uA at tt). With four units the open fuse had
  the most floor margin but VGM climbed too slowly after a gap. After a gap, to an open fuse
  after an intact bit, VGM crosses 10 to 90 % of its climb at 98 mV/ns (tt), 81 (ff_hot) and
  69 (ss_cold), from scratch waveforms of clamp_step.
- The DC gain is about 25, because the kit's lv NMOS has gds/I of 0.5 to 1 /V at these drain
  voltages. The systematic offset is the same in both clamps since VGM = VGR at equal CG
  current density, so it cancels in R_TH; at threshold clamp_op reads V(RBL) - VREF of -3.59,
  -10.66, +3.78, -8.06 and -5.94 mV over the corners, outside the 2 mV of design review R1.

The OTA is drawn by layout/ota5t.py (see "Drawn blocks" below).

### The clamp cell

| port | use |
|---|---|
| RBL | read bit line |
| SN | sense node |
| RTOP | top of R_REF |
| PG | mirror gate |
| VGM, VGR | clamp gates, the OTA outputs |
| VBN, VBP | bias to both OTAs |
| DIS | column gap, high in each gap |
| EN | bias enable |
| VDDA, VSS | supply |

- The read CG is 24/0.13 um in 8 fingers of 3 um, and the replica CG is 2 of the same
  fingers. Minimum L raises the CG's Vgs through the halo implant: at W/L 48 and 30 uA,
  L = 0.13 um needs 0.571 V against 0.402 V at L = 0.5 um (ff, 125 C, source at 0.2 V). At
  24 um that lifts VGM by about 90 mV at every corner, which is what holds VGM above the OTA's
  output floor on an open fuse. The read CG keeps 150 mV of vds over vdsat at 130 uA at
  ss_cold (clamp_op), and at least about 23 um is kept for the margin-low mode's larger
  current.
- The bleeds are 24/2 um NMOS units (three 8/2 um fingers) at VBN, 7.5 uA each, four on RBL
  (30.5 uA at tt) and one on RTOP (7.63 uA, ratio 4.000, bleed bench at tt). They keep both
  loops regulating on an open fuse and cancel in R_TH, being 4:1 like the mirror. Three times
  the old bleed holds VGM above the floor; each uA of replica bleed costs about 5 uA from VDD,
  so the load at tt rose to 288.3 uA (row 5, 320 uA).
- Open fuse. With only the bleed in the read CG, VGM must sit at least 50 mV above the OTA's
  output floor, the tail node plus the output-side pair device's vdsat. From settled
  transients of clamp_op's circuit at the static threshold and with the fuse path at 1 Gohm
  (schematic):

| corner | VGM open (V) | floor (V) | margin (mV) | RBL - VREF open (mV) | CG vds - vdsat at threshold (mV) | follower Vsg open (V) | tail vds - vdsat (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.611 | 0.390 | 221 | -0.1 | 270 | 0.401 | 103 |
| ss_cold | 0.700 | 0.363 | 337 | -7.4 | 150 | 0.462 | 147 |
| ff_hot | 0.497 | 0.413 | 83 | 8.0 | 387 | 0.306 | 14 |
| sf_cold | 0.682 | 0.325 | 356 | -4.8 | 188 | 0.403 | 102 |
| fs_hot | 0.504 | 0.441 | 63 | -0.7 | 136 | 0.348 | 70 |
| ff, 1.08 V, 125 C, rppd wcs | 0.481 | 0.399 | 82 | 2.9 | 209 | 0.279 | 28 |

  Before the resize the margin was -73 mV at ff_hot, -94 mV at fs_hot and -75 mV at the
  crossing. The review's "about 30 mV below" had counted a smaller vdsat than the model's
  (0.23 to 0.25 V for the pair at 125 C).
- Gap hold. While DIS is high, XDIS ties VGM to the diode XDD, and the read OTA sources its
  whole tail current into XDD, which holds VGM one Vgs above VSS. XDD has the CG's size, so
  with RBL at VSS the CG carries about the tail current (12.5 uA) against the 30 uA bleed and
  RBL and the bit lines stay low. The high hold level spares VGM most of its climb after the
  gap, so RBL starts rising at once, from below. XDIS (8/0.13 um) drops under 10 mV.
- Compensation. The 16 um^2 pair and the larger load lower the OTA's mirror and tail poles and
  cost about 19 deg on an open fuse (50.7 deg at tt with the old 180 fF). A 300 fF XCC gave
  63 deg but a slow make, so XCC keeps 180 fF behind XRZ, 11.8 kohm of rppd, whose zero at
  75 MHz gives the phase back. The read loop crosses over at 27 to 37 MHz on an open fuse with
  64 to 70 deg; XCCR (215 fF) gives the replica loop 65 to 67 deg.
- Sense-node resistor. XRSN (60 kohm of rppd, 231 squares and heads) runs from SN to PG. At
  the decision SN = PG, so it carries no current and moves no threshold. Off balance it
  lowers the impedance of SN, because each uA it takes from PG adds 4 uA to the mirror's
  output (and the reverse). SN then sees about R/5 (zsn 10.4 to 13.2 kohm over the corners)
  instead of the mirror's several hundred kohm and settles in a few ns instead of about
  100 ns (mirror ro x 0.3 pF). The same gain costs current on every intact bit: SN falls
  near RBL, the resistor takes 7.3 uA from PG (mean over the bits) and the mirror repeats it
  four times. At 30 kohm that was 13.6 uA, 68 uA of the 329 uA drawn while the bits are read,
  and at 90 kohm the strobed threshold moved 3.9 % from the static one at fs_hot (S4, see the
  failure note on the load current). A blown bit (SN near VDDA) takes up to 10 uA from PG,
  and the mirror then gives less, still far above the 30 uA bleed.
- Bias, on only while EN is high. An EN inverter drives the PMOS enable XSW (a few mV at
  5 uA), which feeds an rppd of 182 kohm into the NMOS diode XDN (two units). That is about
  5 uA at tt, (1.18 - 0.27) V / 182 kohm, and 3.6 to 6.5 uA over the corners since it
  follows VDDA. One NMOS unit sinks 2.5 uA by design from the PMOS diode XDP, which sets VBP
  for the followers' 2/1 um units. XNP's drain sits at VBP, well above the diode's own drain
  voltage, so it carries 3.37 uA at tt and the bias takes 8.5 uA in all, not the 7.5 uA of
  the plan (bleed.sp, S at tt). The followers' current scales with it and no row moves. While EN is low the header holds VBN
  at VSS and VBP at VDDA and XSW is off, so the bias draws nothing.
- Each bleed unit is a separate instance, so that it gets a mismatch draw of its own.

## Mirror core

The core is a 7 x 7 array of equal 6/2 um PMOS units, the reference resistor R_REF and the
two margin resistors R_ML and R_MH (see "Margin modes").

| group | units | placement | drain |
|---|---|---|---|
| REF | 5 | four corners and centre of the inner 5 x 5, diode-connected | PG |
| OUT | 20 | the rest of the inner 5 x 5 | OUT |
| dummies | 24 | the outer ring | gate, source and drain on VDDA, none floating |

Both centroids lie on the array centre. Each unit is a separate instance so that it gets a
mismatch draw of its own (m= would share one).

- Unit area W x L = 12 um^2. The kit's delvto sigma of 2.2 mV um / sqrt(WL) gives 0.64 mV.
  A unit runs at gm/Id 8.8 /V at tt (7.3 to 10.1 over the corners, from the units' operating
  points in the mirror bench), so that is 0.56 % in current and sigma(ratio) = 0.5 x unit =
  0.28 %, against 0.265 % measured (G, mirror).
- W/L = 3 keeps Vsg at 5 uA under 0.65 V at ss_cold, so PG stays at 0.40 V or more at VDDA
  1.05 V.
- L = 2 um also gives the output the resistance that holds the ratio over the small
  PG-to-OUT difference at the decision.
- R_REF is rppd, w = 1 um (wide enough that edge variation is a small share) and l = 30.5 um,
  so 260 ohm/sq x 30.5 plus two 35 ohm heads gives 8.0 kohm. It sets I_REF = VREF / R_REF =
  25 uA and so R_TH = R_REF / 4.

| port | use |
|---|---|
| PG | gate, the REF drain |
| OUT | drain of the 20 output units |
| RTOP | top of R_REF and R_ML, held at VREF by the replica clamp |
| RML | lower end of R_ML, to its switch |
| RMH | lower end of R_REF and top of R_MH, to the bypass switch |
| VDDA, VSS | supply |

The layout script layout/mirror_core.py draws the core (`make layout` writes
build/layout/mirror_core.gds), and layout/plot_layout.py draws its picture from that GDS.
Each row's gate strap is fed from the PG track through two Via1 cuts on a 0.8 um Metal2
stub, so a single open cut no longer floats five gates (design review R25). The centroid
bench counts what was drawn as well: 49 units on a 7 x 7 grid, the 24 ring sites all
dummies with gate, source and drain on VDDA, every unit placed in one orientation and every
active unit with its source on the same side. A miss fails the bench.

The four rppd strips stand side by side left of the array's well, all 1 x 30.5 um in one
orientation and 1.0 um apart, in the order R_MH, R_REF, R_ML (first strip), R_ML (second
strip), so R_REF has a strip of its own size on each side and no longer sits at the well
edge. RTOP rises from R_REF's upper head and RML from the first R_ML strip's, a 3.4 um Metal1
jumper joins the two R_ML strips at their lower heads, the second strip's upper head runs up
to the ptap ring (VSS), and a Metal2 plate joins the lower heads of R_REF and R_MH and rises
to the RMH pin. RML, RTOP and RMH are Metal2 pins on the top edge.
The core grew from 2804.6 to 3240.9 um^2. The RMH riser is about 43 squares of Metal2,
about 4 ohm at the kit's sheet values, in series with R_REF in the normal mode beside the
bypass switch (a hand estimate, since the extraction holds no resistance).

The extraction that every bench simulates holds capacitance only. The mirror ratio is a DC
figure, which capacitance cannot move, so the wiring's resistance was estimated by hand
(design review R26). At the mirror bench's point each active unit carries 5.5 uA and moves
by gm/Id (8.79 /V at tt) times a change of its Vsg and by gds/Id (0.049 /V) times a change
of its Vsd. Only a difference between the mean of the REF units and the mean of the OUT units
moves the ratio. From the drawn geometry and the kit's sheet values (Metal1 0.110, Metal2 and
Metal3 0.088 ohm/sq, 9 ohm a Via1 or Via2 cut):

- the VDDA straps carry the rows' current down from the pins at the top, so rows 2 to 5 sit
  36 to 91 uV below row 1, and OUT's mean source lies 6.8 uV below REF's;
- each row's VDDA track, fed from both sides, adds 0.6 uV, and the PG straps' current 0.45 uV
  on the gates;
- the OUT straps carry 110 uA to the OUT pin, so OUT's drains sit 37 uV above REF's, which is
  -0.0002 %.

OUT's Vsg is 7.9 uV lower than REF's, so the ratio moves by -0.007 % (-0.008 % at the kit's
high-end sheet values), about 70 times under the 0.5 % row. Most of it comes from feeding the
array from the top instead of its centre row. The ntap ring's Metal1 in parallel with the
straps is left out, so this is an upper bound. An earlier estimate gave 0.0035 %.

## Margin modes

A margin read checks the fuses against a lower and a higher threshold from the same array,
after programming and at test. The mode is set by MR[1:0] and changes only the reference
network on RTOP:

| MR | mode | reference on RTOP | R_TH |
|---|---|---|---|
| 00, 11 | normal | R_REF + bypass | 2 kohm |
| 01 | margin-low | R_REF in parallel with R_ML (16 k, two strips) | 1.33 kohm |
| 10 | margin-high | R_REF + R_MH (8 k, one strip) | 4 kohm |

Every strip has R_REF's size, so the ratios hold over process and temperature and the bleeds
still cancel (4 I_REP - I_B = 4 VREF / R_REF in every mode). Margin-low is set against the
fuse rather than the path: select and mux take 357 to 383 ohm at sf_cold, ss_cold and fs_hot,
so margin-low leaves 825 ohm or more for the fuse (1.65 times the largest intact fuse).

The switches and their buffers sit in the leaf cell margin_sw, on VDDA:

- XSL (12/0.13 um, 3 fingers) joins RTOP to the top of R_ML in margin-low, and R_ML's lower
  end sits on VSS, so no node of R_ML floats while the switch is off (see the failure note on
  the node inside R_ML). With its source 0.2 V up it adds 139 ohm at ss, 1.05 V, 125 C
  (0.9 % of R_ML, 0.3 % of margin-low's R_TH) and leaks 39 nA at ff_hot when off (0.16 % of
  I_REF).
- XSB (32/0.13 um, 8 fingers) bypasses R_MH except in margin-high. It is in series with R_REF
  in the normal mode, so it is sized at its worst corner, ss, 1.05 V, 125 C: 30.9 ohm, 0.39 %
  of R_REF. It leaks 80 nA at ff_hot when off (0.64 % of R_MH's current).
- Both are at the shortest length, because at 0.2 um the kit's NMOS leaks three times more
  when off at ff and 125 C. The figures come from benches/margin_sw.sp (the margin_bypass
  row at the five corners, and `signoff sim benches/crossings.toml margin_sw --corner ss_hot`
  for ss, 1.08 V, 125 C; S3). The buffers are minimum inverters, since the mode does not
  change during a load and ML and MH settle with VDDA in the settle wait.

Margin-low raises every read-path current by half (150 uA at its threshold). At ss_cold the
mirror's Vsg is 0.641 V and PG 0.425 V (budget 0.65 V and 0.40 V), the read CG has 0.236 V
across it, 107 mV over its saturation voltage, the comparator's common mode is 0.425 V (0
errors in the comparator bench at 0.41 V) and the fuse peaks at 0.193 V (clamp_op and
clamp_step with `--at mr=1`, schematic, S3). The smallest OTA margin falls from 103 to 79 mV,
on the replica OTA's load device. With the 30 kohm SN-to-PG resistor of that stage the whole
macro drew 348.98 uA from VDD at tt in margin-low (the load bench with mr = 1, S3) against
303.82 uA in the normal mode, with VDDA 30.91 mV below VDD, and margin-high 258.40 uA. The
margin modes' load was not run again after the resistor went to 60 kohm.

Margin-high halves them. At ss_cold the strobed decisions of clamp_step are right, but paths
10 % from the threshold reach only -25.9 and +26.0 mV at the strobe, against -53.8 and +44.9
mV in the normal mode, since half the current gives half the split. The leakage on RBL with an
open fuse is 0.348 uA at ff_hot, 0.70 % of margin-high's 50 uA threshold current (an uncommitted copy of
threshold_static with an open fuse, S3). At fs_hot the strobed threshold of margin-high lies about 5 % below its static one: a
path at 0.98 R_TH reads 1 in clamp_step (`--at mr=2`, S3), and one at 0.95 R_TH after an open
bit sits at +0.2 mV at the strobe. The normal mode at fs_hot decides right. No row asks for
the strobed margin-high threshold; margin_decisions decides its paths 20 % either side of it
right at every corner, and the shift makes margin-high a little more lenient to blown fuses.
The review bench comparator.sp, run at ff_hot with its common mode raised from its default
0.48 V to the normal mode's 0.775 V and margin-high's 0.836 V, gives 1 and 4 wrong decisions
on its SN test (errors_sn), against 0 at 0.48 V, while clamp_step, with the real SN and PG,
decides right at ff_hot in every mode (S3). The first case predates the margin modes; it is
recorded here and not investigated further at this stage.

The bias settles in 179.5 ns (normal), 206.2 ns (margin-low) and 179.4 ns (margin-high) after
EN at ss_cold, the slowest corner in every mode (settle.sp with the fuse path at the mode's
nominal threshold, schematic, through benches/review.toml, S4). The sequencer waits 5 cycles,
at least twice the slowest. The path sits about 7 % below ss_cold's threshold, so SN rests
low with the read CG near triode, and RBL's last millivolt follows SN's slow climb; the
larger SN-to-PG resistor slows that climb (165.4 ns in margin-low at 30 kohm, 192.2 ns at
50 kohm, S4).

## Comparator

The comparator is a PMOS-input StrongARM latch with a NOR SR latch and a strobe buffer.
SA_Q = 1 when V(INP) > V(INN), decided at each rising edge of SA_CLK and held by the SR latch until the
next rising edge.

| port | connection |
|---|---|
| INP | SN, high impedance with 50 to 100 fF, so its load and kick must stay small |
| INN | PG, about 3 pF, a diode node of about 1.5 kohm |
| SA_CLK | strobe from the sequencer (0 to VDDD), high evaluates and low resets |
| EN | bias enable, high while the read path is on |
| HG | the header's gate, on VDD, high while the header is off |
| SA_Q | decision to the sequencer |
| VDDA, VSS | supply |

The StrongARM is upside down. The PMOS tail MT comes from VDDA and the PMOS pair MP1/MP2
feeds D1/D2. Cross-coupled PMOS MP3/MP4 pass D1/D2 to the outputs ON/OP, and cross-coupled
NMOS MN3/MN4 complete the latch to VSS. While SA_CLK is low, CKN is high, the tail is off and
MR1 to MR4 hold ON, OP, D1 and D2 at VSS, so the outputs reset low. When SA_CLK rises the
side of the more negative gate charges faster, so INP > INN makes MP2 stronger and OP rises.
Both outputs low is the hold state of a NOR SR latch, so OP sets it and ON resets it.

- The input common mode is 0.40 to 0.56 V (PG). At ss_cold the pair has at most 0.6 V of
  source-gate room (VDDA 1.05 V, tail drop at most 50 mV), hence a wide, short pair
  (4/0.2 um) and a wide tail switch (16/0.13 um in deep triode).
- The strobe buffer is three inverters on VDDA with a fan-out of about 2.5 per stage. The
  first puts about 2 fF on the sequencer's buffer, and the last drives the tail gate and four
  resets (about 25 fF) with an edge under 100 ps.
- XMK1 and XMK2 cancel the kick-back. Each is inverted while CKN is high and releases its
  channel charge onto its gate as CKN falls. They are 1.58/0.25 um in two fingers (design
  review R31). At the pair's 0.2 um the canceller's charge is mostly overlap, which grows less
  from ss_cold to ff_hot (1.6 times per um) than the pair's kick (1.9 times), so the ideal width
  was 1.57 um at ss_cold and 1.86 um at ff_hot; at 0.4 um the channel share turned it the other
  way. At 0.25 um the width bisected at every corner is 1.58 um, and the offset with SN's
  impedance (comparator_offset, case B) is +0.32, +1.54, +0.44, +0.80 and -0.90 mV over the five
  corners and -0.85 to +1.66 mV at the crossings, against -4.50 mV at ff_hot and -3.33 mV at
  ff_hot_wcs with the old 1.75/0.2 um device. The +-3 mV test of design review R4 decides every
  cycle right at the five corners and the four crossings (schematic, before the comparator was
  drawn). The pair stays 4/0.2 um, since a larger pair raises the raw kick on SN. The offset in
  mismatch is 4.56 mV sigma (30 samples at tt, stretch row against 3 mV).
- The comparator benches run at a 5 ps step ceiling: near the threshold the decision hangs on
  a few ps of the regeneration, and at 0.1 ns the kick's charge on SN's 50 fF was integrated
  with an error of about 1 mV of input. cmp_offset.sp, which feeds the model, keeps its 0.1 ns
  ceiling, so each of its samples carries about 1 mV of that error (0.17 uA, under 0.2 % of
  R_TH).
- The latch is Q = NOR(ON, QB) and QB = NOR(OP, Q), so each output loads OP or ON with one
  NOR input alike. A dummy inverter on Q gives Q the same load as QB.
- The output stage is SA_Q = NOR(QB, ENB) with ENB from an EN inverter inside the cell, so SA_Q
  sits at VSS whenever the bias is off (design review R20). After a power-down VDDA decays
  through leakage alone, over milliseconds at the cold corners, and the NOR's pull-down loses
  its gate with it, so XHQ (0.5/0.13 um NMOS, gate on HG) holds SA_Q at VSS while the header is
  off. In a scratch run of the comparator alone with VDDA falling to 0 over 4 us after PD,
  SA_Q stayed under 0.02 mV (ff_hot); without XHQ it rose to 21 mV. With the header on, HG is
  low and XHQ costs SA_Q 0.03 mV of its high level at ff_hot.

The comparator is drawn by layout/comparator.py (see "Drawn blocks" below).

## Header

- The header XHP is 88/0.3 um in 11 fingers, 54 ohm at tt. While intact bits are read the
  macro draws about 320 uA, so most of the VDDA drop is the header's mean IR drop, and the
  rest are peaks 1 ns after each column step and row change. The load bench reads a peak drop
  of 25.58 mV at tt against the 30 mV budget (load at tt after the repairs, schematic with the
  core extracted; 27.07 mV with 28 uA more load in a scratch copy). Its off-current is about
  165 nA at ff_hot and 1.32 V, and pd reads 177.73 nA in all against the 200 nA row.
- L = 0.3 um gives the least off-current for a given on-resistance: from DC runs at ff_hot,
  a 10 um PMOS leaks 116, 31.5, 18.6 and 14.5 nA at L = 0.13, 0.2, 0.3 and 0.4 um against
  207, 328, 477 and 621 ohm at tt.
- The gate buffer runs on VDD, since HDR_N is a VDDD-level signal. Devices that are off in
  power-down leak from VDD, so each has the length at which the kit's device leaks least:
  0.2 um for the PMOS and the minimum for the NMOS, whose off-current at ff_hot rises with L
  (7 nA/um at 0.13 um and 21 nA/um at 0.2 um). The second stage takes the header gate to 10 %
  in 0.9 ns after HDR_N falls (1.25 ns at ss_cold) and to 90 % in 0.9 ns after it rises.
  HG also gates the hold device on SA_Q in the comparator.
- The VDDA decoupling is one NMOS gate capacitor of 33 fingers of 10/5 um, 21 pF at tt from
  an AC run, on 1650 um^2. Each step draws about 0.2 pC in under a nanosecond (word-line and
  column drivers, DIS, the comparator's reset and its decision), which the header cannot
  supply in time. VDDA is off in power-down, so the gate leakage does not count there.
- The EN buffer is two inverters on VDDA giving ENB and ENI. While EN is low, PMOS switches
  hold PG and VBP at VDDA (mirror and followers off) and NMOS switches hold VGM, VGR and VBN
  at VSS. Each switch is 1/0.3 um, strong enough to hold a node with the bias off and long
  enough that its off-leakage (a few nA at ff_hot) is no error on the 27.5 uA reference.

## Drawn blocks

Three blocks are drawn, each by one short klayout.db script that places the kit's PCells
(SG13_dev nmos, pmos, rppd) with its parameters and their reasons at the top and writes
build/layout/CELL.gds (`make layout`, never committed). Each has a configuration of kind
analog (signoff/mirror.toml, signoff/ota5t.toml, signoff/comparator.toml) with DRC, LVS and a
centroid row, and a layout fault that exchanges two drain vias with the placement table
intact, which LVS passes and the centroid row catches. numbr.toml gives each a layout key, so
every bench of the macro simulates their extraction (capacitance only).

The centroid bench (benches/centroid.py CELL) extracts the MOS devices of the written GDS with
klayout.db's LayoutToNetlist and groups them by type, gate net and source or drain net, as its
table lists the matched pairs of each cell. Ports are named by their pin labels, inner nets
(DP, LP, LN, D1, D2, ON, OP, CKN) by a text on the TEXT layer over their Metal1, which only
this bench reads. It prints the largest distance between the two centroids of a pair.

- ota5t (2757.2 um^2): the input pair and the load mirror each as a common-centroid row of
  halves, A B B A with a shorted dummy at each end (the dummies are in the schematic too, so
  LVS drops them as shorted devices), the followers as an ABBA row in their own n-wells, the
  follower bias units beside them, the tail as one device. The inner tracks that slow the loop
  (LN, LP, DP, OUT) run nearest the array.
- comparator (1359.4 um^2): the tail, then the input pair and the cancellers, the cross-coupled
  PMOS and the cross-coupled NMOS in rows that read B A A B about one vertical axis, the same
  wiring mirrored on both sides and VDDA shields beside every matched track; the strobe buffer,
  the EN inverter and the output stage sit beside the core. SA_Q's wire to the sequencer
  (5 fF) moved into numbr_analog when the cell lost its estimated loads.
- mirror_core: see "Mirror core".

## Parent cells

numbr_analog wires all the leaf blocks and holds no devices but the estimated loads of the
nets between blocks. numbr, the product netlist, joins it to the fuse bank. The
benches include numbr_analog and put bench resistors on the fuse sites.

| port | direction | use |
|---|---|---|
| VDD | supply | analog supply, through the header |
| VSS | ground | |
| VREF | in | 0.2 V from the chip |
| HDR_N, EN, WLI[15:0], COLI[3:0], SA_CLK | in | sequencer outputs, each entering its block through a transistor buffer in that block |
| ML, MH | in | margin switches from the sequencer, through margin_sw's buffers |
| SA_Q | out | comparator decision, to the sequencer |
| FS[63:0] | inout | fuse sites (numbr_analog only) |

| inner net | use |
|---|---|
| VDDA | header output |
| BL[3:0] | bit lines |
| RBL | read bit line, held at VREF by the read clamp |
| SN | sense node, mirror OUT against the read CG drain |
| PG | mirror gate (REF drain), the comparator's reference |
| RTOP | top of R_REF, held at VREF by the replica clamp |
| RML, RMH | lower ends of R_ML and R_REF, to margin_sw |
| VGM, VGR | clamp gates |
| VBN, VBP | bias |
| DIS | NOR of the columns, holds VGM low in each gap |

## Sequencer

At each release of PD, rtl/numbr_seq.sv wakes the analog read path, reads the 64 fuses one
per clock cycle, fills the shadow register Q, raises READY, and turns the read path off
again. Q and READY hold until the next PD.

| port | direction | use |
|---|---|---|
| CLK | in | 10 MHz clock, low phase at least 48 ns |
| PD | in | 1 = power-down, asynchronous reset of every flop |
| SA_Q | in | comparator decision, 1 = blown |
| MR[1:0] | in | read mode: 01 margin-low, 10 margin-high, 00 and 11 normal |
| HDR_N | out | 0 = power header on |
| EN | out | bias enable |
| WL[15:0] | out | word lines (row = bit[5:2]), one-hot while a bit is read |
| COL[3:0] | out | column selects (column = bit[1:0]), one-hot while a bit is read |
| SA_CLK | out | comparator strobe, the high phase of each read cycle |
| Q[63:0] | out | shadow register, Q[k] = fuse k (1 = blown) |
| READY | out | 1 = all 64 bits loaded |
| ML, MH | out | margin-low and margin-high switches, registered, low while PD is high |

All state changes happen on the falling edge of CLK. The only rising-edge event is SA_CLK,
which is the gated clock ANDed with a flop that changes on the falling edge, so it cannot
glitch. Counting falling edges from the release of PD, with E1 the first:

| edge | event |
|---|---|
| E1, E2 | two-flop synchroniser (s1, s2); the clock gate opens after E1 |
| E2 | MR taken into ML and MH, held until PD rises |
| E3 | HDR_N low, EN high, all columns off while the bias settles |
| E8 | address 0 applied (N_SETTLE = 5 cycles) |
| E8 + k | SA_Q into Q[k-1], address k applied (k = 1 to 63) |
| E72 | SA_Q into Q[63], all WL and COL off, READY high |
| E73 | EN low |
| E74 | HDR_N high, so the macro draws no load current while idle; the clock gate closes |

PD release to READY takes 71 cycles plus the wait for E1 (0 to 1 cycle), inside the
78-cycle budget (7.8 us at 10 MHz). N_SETTLE is the fewest whole cycles that leave at least
twice the slowest bias settling of any mode and corner (206.2 ns, margin-low at ss_cold, see
"Margin modes"). It is set once, in rtl/numbr_settle.svh, from which the RTL, its benches
and the decks' times (through the d_cosim card's .param n_settle) take it. It was 10 cycles
until the margin stage, then 4, and is 5 since the SN-to-PG resistor went to 60 kohm.

MR is taken once per load, on E2, so a mode never changes inside a load, and ML and MH are
flops cleared by PD. The chip must hold MR steady around E2; the SDC launches it from a
rising edge with up to 20 ns of delay.

Every flop but the synchroniser runs on a gated clock from the kit's latch-based cell
sg13g2_lgcp_1 (rtl/numbr_clock_gate.sv). Its enable is s1 while the counter is short of its
end, and the cell holds it while CLK is high, so an enable launched on a falling edge decides
whether the next falling edge passes. The gated clock gclk then has every edge from E2
through E74, and none while idle or in power-down. The cell has no reset and is transparent while CLK
is low, so every functional enable stays in the flops' D logic: an edge that passes while the
latch is unknown at power-up, or still open after a PD pulse inside a high phase, changes no
state. SA_CLK is made from the gated clock rather than CLK, and strb's flop sits one gate
further down the same tree, so strb changes after gclk has fallen at the AND (see the failure
note on the strobe gate).

Below u_gate, ten more of the same cells gate gclk for flops that change on few of its
edges, because a clocked flop draws about 0.5 uA at 10 MHz whether its data moves or not:

| gate | flops | enable (launched on the edge before) |
|---|---|---|
| u_cgate | ML, MH, HDR_N, EN, strb, READY | the synchroniser's end, and counts C_ON, C_FIRST, C_LAST, C_EN_OFF, C_HDR_OFF |
| u_wgate | WL[15:0] | the first bit of a row, and C_LAST |
| u_qgate0 to u_qgate7 | Q of rows 2w and 2w + 1 (8 bits) | WL[2w] or WL[2w + 1] |

Only the counter and COL take every gclk edge. The enables repeat conditions that the D
logic keeps, so each dropped edge is one at which D equals Q. Over a load with every fuse
intact the routed block draws 79.4 uA from VDDD without these gates (S4) and 30.98 uA with
them (P3, the load bench), both from the routed netlist's own dump at the typical Liberty.

PD clears every flop at once, with or without a clock. WL, COL, SA_CLK, EN and READY go low,
HDR_N goes high and Q goes to 0. Only s1 samples a 1 when PD is released, and the other
flops hold their reset values until s2 is high, so a release close to a clock edge can upset
nothing but the synchroniser. Bit i is written at the edge that ends its read cycle, while
its own row and column are applied (WL[i/4] and COL[i%4]).

### Under d_cosim

The whole-circuit benches run the sequencer inside ngspice through d_cosim and Icarus.

- rtl/numbr_seq_cosim.sv gathers the pins into one input vector [CLK PD SA_Q MR0 MR1] and
  one output vector [HDR_N EN WL0..WL15 COL0..COL3 SA_CLK READY ML MH Q0..Q63]. The kit's
  Verilog cell models (sg13g2_stdcell.v, sg13g2_udp.v) are compiled in from the kit for the
  clock gate, never copied; Icarus's notes on that file (skipped specify paths) are dropped
  from the build's output, and an error still stops it.
  d_cosim maps the vector bits onto the module's ports in declaration order and within each
  port from the left-hand index. The ranges ascend, so SPICE bit i of each group is index i.
- The output vector is split over three ports (dc_ctl, dc_q_lo, dc_q_hi) because ivlng holds
  a port's value in one 32-bit word. A wider port reads as all zeros in SPICE (seen with a
  single 88-bit port, ngspice 45, Icarus 13).
- All outputs read Z for the first 1 ps, for the reason in the failure note on d_cosim
  below.
- benches/lib/numbr_seq_cosim.spice wraps the model as the subcircuit numbr_seq_dc. It needs
  `make seq-build` first, which compiles build/seq/numbr_seq_cosim.vvp and writes
  build/seq/numbr_seq_cosim.spice, the model card numbr_seq_vvp that names the .vvp by its
  absolute path. A deck then finds it from any run folder, by hand from benches/ or in
  signoff's run folders, which inline the file and link the .vvp in. The deck sets .param
  vddd, the sequencer's supply.
- Each input pin carries 5 fF (a kit standard cell's input and about 10 um of wire, an
  estimate) and enters the logic through an adc_bridge with its threshold at vddd/2.
- Each output leaves through a dac_bridge to 0 or vddd with 150 ps edges (a kit cell's output
  into a few gates, an estimate) and then 1 kohm, the estimated output resistance of a kit
  standard cell, so the outputs reach the analog blocks through the blocks' buffers.
- The delays are set in the file because XSPICE defaults to 1 ns. The input bridge takes
  10 ps, the logic 100 ps from clock to output (in the model card), and the output bridge
  only its ramp.
- The routed sequencer is slower than that estimate. With its eleven gated-clock cells, the
  routed STA at slow with the 5 % derate puts the last WL or COL change 1.695 ns after the
  falling edge and SA_CLK 1.088 ns after the rising edge (fast: 0.718 and 0.456 ns; P3,
  flow). Against the 0.1 ns of the d_cosim card on both, the settling before the strobe loses
  0.607 ns, so the least settling of the read, 37.108 ns at ss_cold (P3, read), becomes about
  36.50 ns against the 35 ns row. This is arithmetic on the two runs, not a simulation with
  the routed delays. With one clock gate CLK to WL was 1.573 ns at slow (S3), before it
  1.32 ns.

## Sequencer flow

flow/config.mk runs the kit's stock ORFS flow on rtl/numbr_seq.sv (`make flow`, work folders
under build/flow). The flow repairs setup and hold at both the slow and the fast Liberty
corner (CORNERS = slow fast) with a hold margin of 0.1 ns. The die is 170 um square with the
power ring in the 20 um around a 130 um core. flow/tracks.tcl and flow/fastroute.tcl put the
routing tracks on the cells' grid (0.48 um by 0.42 um) and adjust every layer by 0.3, which
took the flow from 9.8 to 3.7 CPU-minutes (`make flow` by hand on 8 idle cores, user + sys). Decap cells are left out of the fill because
they break rule M1.b after routing.

- flow/numbr_seq.sdc gives CLK 100 ns with 0.2 ns of setup and 0.05 ns of hold
  uncertainty. SA_CLK is a combinational generated clock on its port, and SA_Q arrives 0.5
  to 5 ns after it and is captured at the falling edge. PD is asynchronous and only bounded
  to 5 ns. WL, COL, EN and HDR_N must settle within 2 ns of the falling edge, and Q and READY
  leave 20 ns to the chip.
- flow/sta.tcl times the routed block (6_final.odb with its SPEF) at one corner a session
  with a 5 % derate (0.95 early, 1.05 late). OpenSTA infers no clock-gating check on the AND
  that makes SA_CLK, so the script finds that gate and checks strb against both edges of CLK
  there, and folds the margin into the setup and hold figures.
- benches/flow.py reads the router's DRC report and log, runs sta.tcl at slow, fast and
  typical, and prints route_violations, slack_slow_ns and slack_fast_ns (each the worst of
  setup and hold), the areas and the idle VDDD current.
- With the same core count two runs gave the same result from synthesis on. With
  NUM_CORES = 2 the router took another path (4.5 CPU-minutes); its result was not
  timed, so a machine with another core count must pass the rows on its own run.
- ML and MH have the output delay of the other analog selects, and MR an input delay of
  20 ns from a rising edge, so check_setup lists no unconstrained port (flow.py fails on one).
- CTS runs without latency balancing (CTS_ARGS with -no_insertion_delay). Balancing put five
  delay buffers on the synchroniser's branch to match the gated tree, and they toggle with CLK
  while the gate is closed. The paths from the synchroniser into the gated flops get hold
  repair instead. The tree is built of sg13g2_buf_4: over a load the platform's buf_8 drew
  35.6 uA from VDDD against 32.6 uA (before the control flops' gate), and buf_2 missed setup
  at slow by 0.03 ns (S4, scratch flows).
- sta.tcl also checks that each of WL, COL, EN, HDR_N, ML and MH starts at one flop and
  passes only buffers and inverters (flow.unregistered_outputs). A timing simulation cannot
  show this: a sequencer that decodes WL after its flops passed both benches on the routed
  netlist, because the cells' delays swallow the short pulses, and the check counts 16 such
  outputs there (design review R27; the planted fault seq_wl_decoded).
- VDDD currents are read from dumps, not from a set activity: OpenSTA passes the clock's
  activity through a gated-clock cell whatever its enable, so a set activity cannot show a
  gate closed. tb/numbr_seq_idle_tb.sv runs the routed netlist with its typical-corner SDF
  through one load and dumps 100 idle cycles (PD low, READY high, gate closed), which
  read_vcd annotates on every pin; the same power came out with the dump started 100 cycles
  later. It was 2.79 uA at 1.2 V, 25 C and 10 MHz against 76.2 uA ungated by the same method
  (S3, flow). tb/numbr_seq_load_tb.sv dumps one load instead, from PD falling to READY with
  SA_Q low as every fuse intact gives it, and flow/sta.tcl reads either dump (STA_DUMP names
  it). That load dump is the VDDD part of row 5 (benches/post_load.py, below).

### Gate level

benches/seq_gate.py (`make seq-gate`, and the seq_gate bench of numbr.toml) runs the
sequencer's bench and its reset bench on the flow's final netlist (6_final.v) with the kit's
cell models and the flow's own SDF, at the slow and at the fast Liberty. The model
instantiates numbr_seq, so the netlist is compiled in place of the RTL. The reset bench
starts with CLK low, high and unknown through the release of PD, from power-up and in the
middle of a load, and pulses PD for 20 ns inside a high phase during the synchroniser, the
settle wait, the read and idle. Outputs are checked 5 ns after their edge (the SDC's limit
from PD), and the model takes 46 ns rather than 48 ns from address to strobe, the SDC's 2 ns
for WL and COL. Icarus cannot read two things of the flow's output as they are:
OpenSTA's conditional (COND) delay entries stop its SDF reader, and it reads the flattened
name of the clock gate's instance, with a '.' inside an escaped name, as two levels. The
copies of netlist and SDF (benches/gate_sim.py) drop the conditions and rename that instance
and every such net, and each dump is renamed back, scopes and variables, before OpenSTA reads
it. Both benches pass at both corners
with 0 failures and 0 unknown outputs (P3, seq_gate, with the eleven gated-clock cells).

## Real-number model

model/numbr_model.sv has the pins of `numbr` (CLK, PD, VREF as a real, MR[1:0], Q[63:0],
READY) and runs the same rtl/numbr_seq.sv. A bench sets the 64 path resistances (fuse, select and mux)
in the real array rpath. At each rising edge of SA_CLK the model decodes the one-hot WL and
COL, and 3 ns later SA_Q takes (rpath[k] > R_TH), with R_TH from three equations:

    I_REP = (VREF + VOS_R) / R + I_BR
    I_SN  = K * I_REP
    R_TH  = (VREF + VOS_M) / (I_SN - I_B - VOS_C / Z_SN)

where R is the reference network of the load's mode: R_REF while ML and MH are low, R_REF_L
in margin-low and R_REF_H in margin-high, all three from rref.sp's three operating points
with the switches in the path.

SA_Q is unknown when the strobe comes less than T_WAKE_NS after the header turned on, less
than T_ADDR_NS (48 ns, the column gap's 13 ns and the 35 ns of settling) after the last
address change, on no single site, or with the header off. A clock low phase under 48 ns
therefore reads unknown bits, which the bench around the model checks. Both time tests
allow 1 ps, because a 48 ns difference of real times can come out as 47.999999999999886 ns.
The supply current idda is I_LOAD with the header on and I_PD with it off.

| parameter | block run | forced point |
|---|---|---|
| K | mirror.sp | OUT held at V(PG), RTOP at 0.2 V, core extracted |
| R_REF, R_REF_L, R_REF_H | rref.sp | the extracted core's reference network and margin_sw, RTOP at 0.2 V, in each mode |
| I_B, I_BR | bleed.sp | clamp alone, both CGs off, RBL and RTOP held at 0.2 V |
| VOS_M, VOS_R | clamp_offset.sp | clamp and both OTAs, 100 uA drawn from RBL, 25 uA from RTOP |
| VOS_C | cmp_offset.sp | comparator alone, SN as 11.7 kohm and 150 fF, PG as 1.5 kohm and 3 pF |
| Z_SN | zsn.sp | extracted core at 32.5 uA and the clamp's 60 kohm resistor, +-1 uA at SN |
| T_WAKE_NS | settle.sp | header, clamps, core and comparator from EN, 2 kohm path (default 207 ns, the slowest of every mode) |
| I_LOAD | load.sp (default, not a block run) | the load bench's VDD part at tt, 273.1 uA (S4) |
| I_PD | pd.sp (default, not a block run) | the pd bench at ff_hot, 177.7 nA (L) |

SN and PG are held at VDD - 0.57 V in the clamp benches, the mirror gate at 27.5 uA below
the header's 20 mV drop. No parameter comes from the read path at its threshold, because
clamp offsets taken where V(SN) = V(PG) with the path swept give the transistors' static
threshold back and the agreement row could not fail. None comes from the load bench either
(23 minutes a corner).

benches/threshold.py runs these decks at each corner with signoff's header and netlist in
place of their own models and cells, one after another while the strobed passes run, writes model_params.svh, and bisects site 1 of the
model under Icarus (tb/model_threshold_tb.sv) to 0.01 %. Each load there must read every
other site intact. model_error_pct is the worst |100 (R_TH model / R_TH transistors - 1)|
over the two strobed passes. In the margin modes the model (run with +mr=1 and +mr=2) is
compared with the static thresholds of threshold_margin.sp, which threshold.py runs as one
more block run, and model_error_margin_pct is the worse of the two (strobed bisections in
both modes would double the bench's time; margin_decisions covers the strobe).

The model's supply currents I_LOAD and I_PD are its defaults, the load bench's figure at tt
and the pd bench's at ff_hot, and no longer block runs of the threshold bench. Until the
margin stage threshold.py built I_LOAD from block runs, adding the comparator's and the
drivers' currents from benches/load_blocks.sp (design review R24), and I_PD from pd.sp at each
corner. No row reads the model's supply current, and those two runs took 113 s of the 175 s
block chain at tt in CI, run again by the model fault at every corner, so they left CI when
the margin benches came in (see doc/design_review.rst, CI time). load_blocks.sp stays a
design-review bench (`make review`). Its block sum fell short of the load bench anyway: the
load bench reads 64 intact fuses, an intact path pulls SN near RBL, and the clamp's SN-to-PG
resistor then takes current from PG, which the replica loop adds to the REF current and the
mirror repeats four times, so the load bench's figure is the one the model carries. I_LOAD
is the analog supply alone; the sequencer's VDDD is not in the model.

We checked that the model follows a real change. With the replica bleed doubled (a second
XBR unit in a scratch copy), the transistors' threshold at tt moved from 1963.5 and 1970.9
ohm to 1785.8 and 1792.5 ohm (-9.05 %) and the model's from 1977.9 to 1801.3 ohm (-8.93 %),
model error 0.867 % (`signoff sim signoff/numbr.toml threshold --corner tt`, schematic with
the core extracted, scratch copy of the tree on 2026-12-25).

### Yield sweep

`make yield` runs the threshold bench at the five corners and the mirror, clamp_offset and
cmp_offset decks with 30 fixed-seed samples at tt, then benches/model_yield.py. Each draw
moves the corner's nominal parameters by that sample's departure from tt (K as a ratio, the
offsets in volts), so a draw pairs independent samples of the three blocks. The model then
reads blown paths from 1 kohm to 1 Gohm (24 a decade) and intact paths from 0 to 3 kohm
(tb/model_yield_tb.sv, 64 paths a load), and the script counts errors inside the
specification's fuses (blown 5 kohm and up, intact 500 ohm and down) and the margins of the
worst draw. It writes doc/yield.md and doc/plots/yield.png.

## Benches

The benches feed the macro as the chip will. VDD comes through 1 ohm and VREF (0.2 V)
through 1 kohm. CLK is 10 MHz through 50 ohm with 200 ps edges and the shortest allowed low
phase of 48 ns, so SA_CLK is high for 52 ns. PD and the bench-driven controls come through
1 kohm. clamp_op and the three stability benches put 30 fF of pin wire on VREF and hold
HDR_N low, EN high, DIS low and SA_CLK low, so the column is on and the comparator is in
reset as between strobes. Figures are printed as "name = number".

| bench | what runs | figures |
|---|---|---|
| read, read_b | numbr_analog with the sequencer under d_cosim, fuse pattern A (read) or B (read_b) | post_read.py, below |
| load | the product netlist numbr, all fuses intact, with the sequencer; then post_load.py | idd_vdd_ua, ones, t_load_us, vdda_min_v, vdda_drop_mv; idd_vddd_ua, idd_ua |
| pd | numbr_analog with the sequencer's power-down outputs | idd_na, vdda_pd_v |
| pd_load | read_body with all fuses at 1 Gohm, PD raised in a column gap or at a strobe | post_pd_load.py, vfuse_peak_v and ready_fall_ns |
| threshold, threshold_static | the read path under bench controls, one fuse under test | threshold.py from thr_iter.txt, and rth_static_ohm, rfuse_static_ohm, rsm_static_ohm, rbl_static_mv |
| mirror | mirror_core alone | ratio, ratio_error_pct, ratio_error_signed_pct, vsg_v, pg_v |
| stab_read, stab_replica, stab_read_tian | header, mirror, clamp, both OTAs, comparator | pm_deg, ugf_mhz, dc_gain_db (and pm_middlebrook_deg) |
| clamp_op | the same read path at threshold current | rth_static_ohm, rbl_err_mv, rtop_err_mv, min_vds_margin_mv, cg_vds_margin_mv, v_pg, v_vgm, v_vgr, v_vdda, idd_ua, ota_ua, bias_ua |
| clamp_step | the same with col_mux and two bit lines | rth_static_ohm, rbl_overshoot_mv, sn_pg_098_mv, sn_pg_102_mv, the same at the strobe, vfuse_peak_v, gap_min_ns, gap_max_ns, strobe_errors |
| col_mux | col_mux alone, one address step | gap_ns, t_off_ns, dis_ns, bl_mv |
| comparator | two comparators, 16 strobes | errors, errors_sn, t_cq_ns, kick_mv, kick_sn_mv, idd_ua, tail_drop_mv, pair_vsg_v |
| comparator_offset | two comparators, bisection of dv | offset_mv, offset_1k_mv |
| seq_cosim | numbr_seq_dc alone with bench sources | t_ready_us, q_errors, pd_clear_errors, t_clear_ns |
| threshold_margin | the read path of threshold_static, one DC sweep in each mode | rth_normal_ohm, rth_low_ohm, rth_high_ohm, rfuse_*_ohm (the fuse's share), rsm_low_ohm, ratio_low, ratio_high |
| margin_decisions | the same path strobed, six cases in each margin mode | decisions, wrong_decisions, strobe_margin_mv |
| margin_sw | margin_sw alone, VDDA 30 mV below VDD | ron_ml_ohm, ron_mh_ohm, leak_ml_na, leak_mh_na and each as a share of its current |
| rref | mirror_core's reference network and margin_sw, RTOP at 0.2 V | rref_ohm, rref_low_ohm, rref_high_ohm, ratio_low, ratio_high |
| read_margin_low, read_margin_high | read with mr = 1 or 2, pattern read_margin (review only) | post_read.py --mode, which also fails unless ML and MH show the mode at every strobe |

Every bench that holds the read path takes the read mode as one parameter, mr (0 normal, 1
margin-low, 2 margin-high), which drives ML and MH (block benches) or MR (benches with the
sequencer); `signoff sim ... --at mr=1` runs a bench in margin-low. margin_decisions, as
clamp_step, finds each mode's static path threshold, then strobes six cases per mode: a 500
ohm fuse and a 5 kohm fuse, each after an intact and after an open bit, a path at 0.8 R_TH
after an open bit and one at 1.2 R_TH after an intact bit. It counts a decision only with
SA_Q within 20 % of a rail, so a run that decided nothing cannot pass. A first version with
both predecessors for the 0.8 and 1.2 paths (16 cases) decided right at every corner, but one
case at sf_cold stopped on "timestep too small" at a 1 ns step ceiling; at 0.5 ns the
predecessor moved SN - PG at the strobe by under 1 mV in every pair tried (tt, sf_cold), so
those paths keep the harder predecessor only. It takes 90 to 106 s a corner.

### Whole-circuit reads

- read_body.inc holds what read.sp and read_b.sp share. Each deck includes the cells, its
  fuse pattern (fuse k from fs<k> to ground) and then read_body.inc, and sets its PD
  waveform and .tran (1 ns step ceiling, reltol 1e-4; see the failure note on CI's time in
  the load-current stage).
- The patterns are benches/patterns/read_a.csv and read_b.csv. `make build` writes each as
  an .inc with `python3 benches/patterns/gen_fuses.py PATTERN.csv > PATTERN.inc`, which
  gives each site either the kit's rsil link at drawn size or a bench resistor.
- The deck writes read_summary.txt (vdd, Q of each site, and the highest and lowest V(FS[k])
  over the whole run, wake included) and read_wave.txt (PD, READY, DIS, SA_CLK, RBL and VREF
  at the clamp) in its run folder. Q is taken at the last point with PD low, because a deck
  that ends in a power-down has Q cleared by then.
- read releases PD at 200 ns, so bit k is applied at the clock fall of 1.0 us + k x 100 ns
  and strobed 48 ns later.
- read_b raises PD 30 ns into bit 2, after the longest column gap (13 ns) and before the
  strobe, and releases it 200 ns later, 30 ns clear of a clock fall. READY follows at
  8.6 us, and PD rises again 30 ns after it while EN is still high.
- pd_load has all sites blown at 1 Gohm, so no intact fuse holds a site node and each kick
  of a word line or bit line stays on the site until its keeper returns. PD rises at t_pd,
  1.403 us (3 ns into the gap where word line 0 falls and word line 1 rises) or 1.348 us (on
  the strobe of bit 3, the last site of row 0).

`python3 benches/post_read.py PATTERN.csv [RUN_FOLDER] [--ready-fall]` reads both files
(RUN_FOLDER defaults to $SIGNOFF_DIR) and exits non-zero if an input is missing or garbled.
Gaps, settle times and strobes are taken after PD's last fall, so a deck that powers down in
the middle of a load is judged on its full read.

| figure | meaning |
|---|---|
| bit_errors | sites whose Q differs from the pattern |
| t_ready_us | PD's last fall to READY |
| vfuse_peak_v | largest \|V(FS[k])\| over the run and all 64 sites |
| ready_fall_ns | with --ready-fall, the worst time from a rise of PD to READY low for good |
| gap_min_ns, gap_max_ns | column gaps (DIS high between two bits) |
| settle_min_ns | least time from the end of a gap to the strobe (design review R3) |
| rbl_err_mv | largest \|V(RBL) - V(VREF)\| at the strobes of the blown bits (design review R2) |
| rbl_intact_mv | lowest V(RBL) - V(VREF) at the strobes of the intact bits, printed and not judged |

`python3 benches/post_pd_load.py [RUN_FOLDER]` prints vfuse_peak_v and ready_fall_ns, and
where PD landed (DIS, the last strobe, the site of the peak) for the log.

### Load and power-down

- load runs the product netlist numbr with the sequencer and the read sources, PD released
  at 200 ns. idd_vdd_ua is the mean current from VDD from the release to READY. ones counts
  the Q bits read 1 (0 expected), t_load_us is release to READY, vdda_min_v the lowest VDDA
  over the same span (the header's turn-on included), and vdda_drop_mv the largest VDD -
  VDDA from one cycle before the first strobe to READY, which is the header's drop while the
  bits are read.
- The sequencer runs under d_cosim there and draws nothing, so benches/post_load.py adds its
  VDDD over the same load: the routed netlist through tb/numbr_seq_load_tb.sv (the deck's
  clock, PD released at 200.5 ns, SA_Q low) with the typical SDF, and OpenSTA's power from
  that dump at the typical Liberty (1.2 V, 25 C against the corner's 27 C). It prints
  idd_vddd_ua and idd_ua, their sum, which row 5 judges. It fails when the dump and the deck
  differ in length by more than 5 ns (a load a cycle longer or shorter), when the sequencer
  draws nothing, or when either log is missing, garbled or cut short; tests/test_load_meas.py
  runs it on the cases in tests/cases/load.
- pd drives numbr_analog with the sequencer's power-down outputs from bench sources through
  1 kohm (HDR_N at VDD, EN, word lines, columns and strobe low) and keeps VREF driven, since
  it is the chip's reference. The fuse sites carry pattern A. The current is the mean of the
  last 5 us of a 20 us transient, because a failed operating point would silently become a
  transient one.

### Threshold

threshold.sp and threshold_static.sp share threshold_path.inc, the read path with
bench-driven controls. Site 0 holds the bit before (RPREV) and site 1 the fuse under test
(RFUT), the other sites are 500 ohm, and the VDD pin carries 2 pF of pad, ESD and wire (an
estimate). After the operating point (EN high, HDR_N low, all columns off) the strobed run
follows the sequencer's timing.

| time | event |
|---|---|
| 10 ns | falling edge, row 0 and column 0 on, the bit before |
| 58 ns | strobe, SA_CLK high for 52 ns |
| 110 ns | falling edge, column 0 off and column 1 on, the fuse under test |
| 158 ns | strobe |
| 210 ns | falling edge where the sequencer would capture SA_Q (read at 209 ns) |

- A static pass first (column 1 on in DC, no strobe) finds the fuse value where
  V(SN) = V(PG).
- Two strobed passes then bisect RFUT within +-15 % of it until the bracket is under 0.5 %,
  one with the bit before at 500 ohm and one at 1 Gohm, since each leaves RBL and SN in a
  different state at the gap.
- Each iteration's fuse value, decision, V(RBL) and V(FS1) at the strobe go to
  thr_iter.txt after the static line, and benches/threshold.py turns them into the figures.
  The threshold is the path resistance at the flip, the fuse carrying V(FS)/R, so the path
  is R V(RBL) / V(FS).
- A bisection step whose transient stalls is run again at a 0.5 ns and then a 0.2 ns step
  ceiling. A pass that reads only one way widens its bracket by 1.15 squared on that side,
  at most three times.
- benches/threshold.py runs the deck's two strobed passes as two ngspice runs (each with its
  own static sweep) beside the block runs, then the model (see the model section), and
  prints the transistors' and the model's figures. A corner alone takes about 65 s of wall time
  instead of 165 s, so the model fault's five reruns fit CI's 30 minutes.
- threshold_static sweeps RFUT in DC to V(SN) = V(PG) and prints rth_static_ohm (fuse,
  select and mux), rfuse_static_ohm, rsm_static_ohm (select and mux) and rbl_static_mv.

### Mirror

mirror feeds REF the replica's threshold current, 27.5 uA (25 uA through R_REF plus the
2.5 uA bleed), from a bench sink, and holds OUT at V(PG) with a unity controlled source. A
0 V source in each drain reads the current, and RTOP is held at 0.2 V as the replica clamp
holds it. ratio = I(OUT) / I(REF), and ratio_error_pct = |100 (ratio / 4 - 1)| is a
magnitude, since a low ratio is as much an error as a high one.

### Loop stability

- stab_read breaks the read loop (read OTA, VGM, CG, RBL, INN follower gate) where the low
  impedance RBL drives the high impedance follower gate. LB (1 MH) closes the loop at DC and
  CB (1 F) brings the test signal to INN, and T = -V(RBL)/V(INN). The error of the break is
  the ratio of the follower's gate load (a few fF) to what RBL carries (0.5 pF, the CG and
  the fuse path), about 1 %. signoff sets the fuse path to 2 kohm (threshold), 5 kohm (a
  weak blown fuse) and 1 Gohm (open). pm_deg is 180 deg plus the phase of T at the last
  crossing of |T| = 1.
- stab_replica breaks the replica loop (replica OTA, VGR, replica CG, RTOP with R_REF and its
  bleed) at the same kind of point, T = -V(RTOP)/V(INN). PG, the replica CG's drain, keeps
  its real load (mirror, comparator, SN resistor), and the read clamp runs at threshold
  (2 kohm).
- stab_read_tian checks stab_read by double injection with the loop closed. A 0 V source VI
  (+ at INN, - at RBL) and a current source II into INN sit at the same point. Run 1 has
  VI = 1 (ac) and II = 0, run 2 VI = 0 and II = 1. With Vx = V(INN) and Iv = I(VI) of each
  run, T = -1 / (1 - 1 / (2 (Iv1 Vx2 - Vx1 Iv2) + Vx1 + Iv2)), which is exact for a
  bilateral loop. Middlebrook's (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -V(RBL)/V(INN) from
  run 1 and Ti = Iv2 / (1 - Iv2) from run 2, is printed beside it as pm_middlebrook_deg.
  The fuse path is 2 kohm.
- In all three, SN is held at V(PG) for the operating point only, as at the decision, so
  that each fuse path gets the same bias point of the CG. A 1 MH inductor opens the hold
  for the loop.

### Clamp benches

- clamp_op wires the header, mirror_core, clamp, both OTAs and the comparator (as the load of
  SN and PG) as numbr_analog does. The fuse path is a resistor RF with 0.5 pF of bit lines,
  and SN has 15 fF of wire. RF is swept until V(SN) = V(PG) (the static threshold) and the
  operating point is taken there. rbl_err_mv and rtop_err_mv are V(RBL) - VREF and
  V(RTOP) - VREF at the OTA inputs. min_vds_margin_mv is the smallest |vds| - |vdsat| over
  the nine devices of both OTAs (the device is echoed on the next line), and
  cg_vds_margin_mv the same for the read CG at SN = PG. ota_ua is one OTA's tail and follower
  bias, and bias_ua the rppd and VBP branches. idd_ua, the current from VDD, is the mean of
  the last 200 ns of a 1 us transient at the same point, because an operating point leaves
  the comparator's NOR latch at its metastable midpoint with a crowbar current that never
  flows in a read.
- clamp_step adds col_mux with two bit lines, BL0 for the bit before (RPREV) and BL1 for the
  fuse under test (RFUT). Each bit line has 60 fF (16 select junctions and wire) and RBL
  0.5 pF (TG junctions, clamp and wire, an estimate), and the fuse path is the bench
  resistor plus the TG (about 100 ohm). Column 0 turns on at 100 ns and is strobed at
  148 ns. At 200 ns column 0 turns off and column 1 on, col_mux opens its gap (DIS high, VGM
  held, bit lines low) and closes it 5 to 13 ns later, when DIS falls through VDDA/2. The
  strobe follows at 248 ns and SA_Q is read at 299 ns. A static threshold comes first, then
  six transients.

| case | bit before | fuse under test |
|---|---|---|
| 1, 2 | 500 ohm (intact, SN low, VGM at the top) | 0.98 and 1.02 x R_TH |
| 3, 4 | 1 Gohm (open, SN at VDDA) | 0.98 and 1.02 x R_TH |
| 5 | 500 ohm | 1 Gohm (the largest RBL overshoot) |
| 6 | 1 Gohm | 500 ohm |

sn_pg_098_mv and sn_pg_102_mv are V(SN) - V(PG) 30 ns after the gap end, the worst of the
two bits before. The largest for 0.98 x R_TH must be below 0 and the smallest for
1.02 x R_TH above 0, and both signs right mean that the threshold decided at 30 ns is within
2 % of the static one. sn_pg_098_strobe_mv and sn_pg_102_strobe_mv are the same at the
strobe (248 ns).
strobe_errors counts the decisions that differ from the static answer, rbl_overshoot_mv is
the largest V(RBL) - VREF after the gap end, vfuse_peak_v the largest V(BL1) after the gap
end, and gap_min_ns and gap_max_ns the width of DIS at VDDA/2, all over the six cases.

### Column mux and comparator

- col_mux lets COLI0 fall and COLI1 rise together, one address step as the sequencer makes
  it at a falling clock edge. The bit lines carry 60 fF each and RBL 0.5 pF. gap_ns runs from
  COL0 below VDDA/2 to COL1 above it, t_off_ns from the COLI0 edge to COL0 off, dis_ns is the
  width of DIS above VDDA/2, and bl_mv is BL1 just before its TG turns on.
- comparator runs two copies on separate supplies, VDDA being vdd less the 30 mV budget of
  the header's drop. Copy A is the review case, both inputs through 1 kohm, INN at VCM and
  INP at VCM + dv, with dv = +3, -3, +300 and -300 mV twice and then in the reverse order
  twice (16 strobes). dv changes near the falling edge of SA_CLK, where the sequencer applies
  the next address. Copy B has the macro's input impedances, INN (PG) 3 pF parallel to
  1.5 kohm to VCM and INP (SN) 50 fF fed through 100 kohm. That is the low end of SN's 50 to
  100 fF, a node that holds the kick through the decision but settles between strobes. SA_Q
  carries 5 fF, the sequencer's input.

| figure | meaning |
|---|---|
| errors | cycles of A where SA_Q is not the decision (threshold vddd/2) anywhere from 5 ns after the strobe to the next strobe, on a 20 ps grid |
| errors_sn | the same for B |
| t_cq_ns | A, strobe at the pin (50 %) to SA_Q within 10 % of its new rail, worst over the cycles whose decision changes |
| kick_mv | B, peak \|V(INN) - VCM\| from the first strobe to the end |
| kick_sn_mv | B, peak \|V(INP) - its source\| from 1 ns before to 5 ns after each strobe |
| idd_ua | A, mean VDDA current over the 16 cycles, strobe buffer included |
| tail_drop_mv, pair_vsg_v | A, VDDA - V(T) and V(T) - V(INN) when CKN reaches 10 % of VDDA, worst over the strobes |

- comparator_offset makes each trial a fresh transient of two strobes with INP held at
  VCM + dv, and takes SA_Q after the second strobe. Sixteen halvings of the dv range give the
  dv at which SA_Q changes. offset_mv uses the macro's impedances, so it includes the net
  kick-back on SN and is the figure for the model. offset_1k_mv has both inputs through
  1 kohm, where the kick-back hardly counts. SA_Q = 1 when V(INP) - V(INN) > offset. Both
  ends of each range are tried first and must decide 0 and 1, or the figure is printed as
  1000. Without mismatch models these are systematic offsets only.

### Sequencer alone

seq_cosim runs numbr_seq_dc with bench sources only (`make seq-build` first). CLK is
10 MHz through 50 ohm, PD is high until 1 us (1 ns edge, through 1 kohm), and SA_Q comes
through 1 kohm from a PWL source that plays the comparator with the pattern
0xC3A50FF096691E2D (Q[k] = bit k), one bit per read cycle, captured on the falling edge that
ends the cycle. The clock stops low after its falling edge at 8.8 us (88 pulses, READY came
at 8.7 us), and PD rises again at 9 us with no clock edge after it.

| figure | meaning |
|---|---|
| t_ready_us | PD release to READY, both through vddd/2 |
| q_errors | Q bits at 8.95 us unlike the pattern, of 64 |
| pd_clear_errors | outputs not at their power-down value at 9.05 us (READY, EN, WL, COL, SA_CLK and Q low, HDR_N high), plus 1 if CLK rose after it stopped |
| t_clear_ns | PD rising to READY falling |

## Measurement code, test cases and plots

benches/numbr_meas.py holds the measurements. Each function takes plain lists and raises
MeasureError when its input cannot give the figure (a missing column, no edge, a garbled
line), so a figure is never guessed. The tests in tests/ run them on cases with known
answers, which tests/cases/make_read_cases.py and tests/cases/make_pd_cases.py write (run
from the repository root, read cases first).

- read_pattern_alt.csv has the odd sites blown (1 Gohm) and the even sites intact (500 ohm).
- read_ok is a read whose answers are known. PD falls at 1.000 us and READY rises at
  8.800 us (t_ready 7.8 us). Gaps of 7 ns and 10 ns come with strobes 43 ns and 40 ns after
  them, then 61 more strobes without gaps, 64 in all. RBL is 4 mV above VREF at the second
  strobe (bit 1, blown), site 5 reads 0 (one bit error) and site 9 peaks at -0.27 V.
  read_garbled is the same with a summary line cut short.
- read_b_ok is a read_b run for post_read.py with read_pattern_alt.csv. PD falls at 200 ns,
  rises at 1.73 us in the middle of bit 2 (two strobes and one 3 ns gap before it), falls at
  1.93 us and rises again at 9.63 us. The full read has gaps of 7 ns and 10 ns with strobes
  41 ns and 38 ns after them and 64 strobes in all, and RBL is 5 mV above VREF at the strobe
  of bit 1. READY rises at 9.6 us (t_ready 7.67 us from the last release) and falls 4 ns
  after the last PD rise. Site 40 peaks at -0.29 V.
- pd_ok is a pd_load run. PD rises at 1.903 us, 2.4 ns into the gap that DIS opens at
  1.9006 us, READY stays low (ready_fall 0) and site 12 peaks at 0.285 V. pd_garbled is
  pd_ok without the READY column.

`python3 doc/plots/make_plots.py RUN` draws the datasheet's plots from the out folder of a
`signoff run signoff/numbr.toml` (`make plots` passes build/signoff/numbr). It writes
read_tt.png (the wake and the first bits at tt, with PD, READY, SA_CLK, DIS, RBL and VREF),
fs_ff_hot.png (the highest and lowest V(FS[k]) of each site over the read at ff_hot),
threshold.png (both strobed thresholds, the static one and the model's at each corner) and
mirror_ratio.png (the 30 mismatch samples of the mirror ratio) next to itself. The PNG files
are committed and their run folders are not.

# Design failures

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
- Fix: header 64/0.3 um, twenty 10/5 um NMOS gate capacitors on VDDA (taken then for 15 pF;
  an AC run later gave 12.6 pF).
  Since commit 4c2b7f2 the twenty are one NMOS of twenty 10/5 um fingers: the same gate area
  and capacitance, and one device for ngspice to evaluate instead of twenty (load at tt
  273.22 uA and 36.65 mV against 272.87 uA and 36.45 mV before, F; pd unchanged at 171.98 nA).
- Run: load over the whole read: vdda_drop_mv 29.25 at ss_cold (`signoff sim`), 36.45 at tt
  (full sign-off run), where VDDA stays at 1.161 V or more; pd at ff_hot 171.98 nA.

## VDDA drop at tt above its budget once the core was drawn

- Symptom: load at tt gave vdda_drop_mv 36.65 against the 30 mV budget (G); the 29.25 mV at
  ss_cold was from before the core was drawn (design review R21).
- Cause: a scratch copy of load at tt to 3.2 us, with a 0 V source in each block's VDDA pin,
  showed 23.8 mV of steady IR drop at 321 uA through the 64/0.3 um header (74 ohm) while
  intact bits are read, plus 8 mV at each column step and 13 mV at each row change on 12.6 pF.
  The mirror alone drew 205 uA, the two OTAs 88 uA. The header could not widen, because pd
  read 172 nA of 200 at ff_hot, and 46 nA of it came from the 2/0.2 um NMOS of the header's
  gate buffer: the kit's lv NMOS leaks more at L = 0.2 um than at 0.13 um.
- Fix: that NMOS 1/0.13 um (7 nA), header 88/0.3 um, decoupling 33 fingers of 10/5 um (21 pF).
- Run: load at tt 25.58 mV and 275.10 uA, pd at ff_hot 177.73 nA (`signoff sim`, schematic
  with the core extracted, before the OTA was resized).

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
- Later fix: the OTA's offset was then found to be set by its 2/1 um pair (Pelgrom with the
  kit's mismatch parameters predicted 3.9 mV for the pair alone and 3.5 % for the threshold,
  design review R23). The resized OTA brought the spread to 1.456 % (H), and threshold_sigma
  is now a gate at 2 % with a stretch row at 1.5 %.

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

## Threshold bench: the model fault stopped it at fs_hot

- Symptom: with the SN-to-PG resistor's far end on VSS (the model fault), the threshold bench
  printed no figure at fs_hot. One bisection step stopped at 11 ns ("timestep too small" at
  node vdd), and the pass after an open bit read blown down to 2023 ohm, the bottom of its
  bracket.
- Cause: the faulted sense node has 27 kohm of impedance instead of 6.4 kohm, so the strobed
  threshold fell 14 % below the static one and outside the +-15 % bracket of its pass. The
  stalled step is a convergence failure of that one point: the same step ran to its end at a
  0.5 ns ceiling (12 s, by hand in a scratch folder).
- Fix: a stalled step is run again at 0.5 ns and then 0.2 ns, and a pass that reads only one
  way widens its bracket on that side (benches/threshold.sp). Without the fault no step
  stalls and every bracket holds, so the figures of the clean tree are unchanged (1963.45
  and 1970.90 ohm at tt, as before).
- Run: `signoff sim signoff/numbr.toml threshold --corner tt,fs_hot` in a scratch copy with
  tests/faults/clamp_rsn_on_vss.patch applied: model_error_pct 17.2 % at tt and 12.1 % at
  fs_hot (row threshold still met, 2515.6 ohm at worst); the clean tree at tt gives 0.734 %.

## Model: a legal 48 ns low phase read as too short

- Symptom: in the bench around the model, a 52/48 ns clock whose first edge sat 3 ps off a
  whole nanosecond read one nibble of Q unknown.
- Cause: the model compared `$realtime - t_addr >= T_ADDR_NS` with no tolerance, and the
  difference of two real times came out as 47.999999999999886 ns.
- Fix: both time tests of the model allow 1 ps.
- Run: tb/numbr_seq_tb.sv with the clock moved by 3 ps, in a scratch copy; the
  committed bench keeps every edge on a whole nanosecond.


## Open fuse: the read OTA below its output floor

- Symptom: with only the bleed in the read CG, VGM sat 73 mV (ff_hot) and 94 mV (fs_hot) under
  the OTA's output floor, and RBL rested 25 to 33 mV above VREF at the strobes of open bits
  (rbl_at_strobe, three recorded attempts). The first resize (pair 5.6/2.8, load 3/1.5,
  followers 32/0.6 um, bleeds x3, CG 24/0.5 um) still left fs_hot 36 mV under the floor.
- Cause: the floor is the tail node plus the pair's vdsat, and the model's vdss of the pair
  and the tail at 125 C (about 4 UT plus the overdrive) is larger than the hand estimate; the
  PMOS followers move the tail node by about 55 mV between ff_hot and fs_hot.
- Fix: both CGs at minimum L (the halo raises their Vgs by about 90 mV), bleeds 30 and 7.5 uA,
  followers 36/0.6 um, tail five units.
- Run: the open-fuse table under "The clamp cell" (scratch operating-point bench built from
  clamp_op), then read at every corner: rbl_err_mv 1.42, 8.60, 9.33, 5.96, 2.79 mV (schematic,
  before the OTA was drawn).

## Slow make with a four-unit tail

- Symptom: clamp_step at ss_cold read a path of 1.02 x R_TH as intact at the strobe (SN 3.1 mV
  below PG).
- Cause: VGM climbs 0.39 V from its hold level after each gap at 7.5 uA into 0.33 pF.
- Fix: five tail units, and the hold diode XDD at the CG's size, so the hold level sits higher.
- Run: clamp_step at ss_cold in scratch sweeps, then at every corner: 0 strobe errors.

## Read loop: phase lost to the larger OTA

- Symptom: stab_read gave 50.7 deg at tt on an open fuse with the old 180 fF XCC; 300 fF gave
  63 deg, but clamp_step at fs_hot then read 1.02 x R_TH as intact at the strobe.
- Cause: the 16 um^2 pair and the larger load lower the OTA's mirror and tail poles.
- Fix: 11.8 kohm of rppd in series with XCC, a zero at 75 MHz.
- Run: stab_read 63.9 to 70.0 deg at 1 Gohm over the five corners, clamp_step 0 strobe errors.

## rbl_at_strobe missed at ss_cold by 0.015 mV

- Symptom: read at ss_cold gave 10.015 mV on the 5 kohm bits with a 3/1.5 um OTA load.
- Cause: the five-transistor OTA's systematic offset (V(OUT) - V(DP)) / A, with VGM at 0.745 V
  and DP at 0.444 V.
- Fix: load 6/2.25 um (W/L 2.7), which moves the diode node up.
- Run: read at ss_cold 8.60 mV.

## Stalled runs read as figures

- Symptom: a bisection deck (cmp_offset) took its decision from the last point of whatever
  ran, and the readers failed only on lines starting with "error", while ngspice stops a
  transient with "Timestep too small" or "simulation(s) aborted" and exits 0 when another
  analysis follows (design review R19).
- Fix: every deck whose figure rests on a transient compares the last time point with its end
  time and otherwise prints an error line and quits with 1 before any figure, which signoff
  reads as a run with no value; the readers fail on "Timestep too small", "simulation(s)
  aborted" and "singular matrix" as on "error", with pytest cases fed such logs
  (tests/test_logs.py). A rerun that threshold.sp logs may carry exactly one stall.
- Run: pd at tt with its end-time check forced to fire in a scratch copy: "row pd_current,
  not measured".

## Mirror block run: a singular first solve

- Symptom: threshold at tt failed on its mirror block run with "Warning: singular matrix:
  check nodes pg and vdda#branch", after the forced reference current rose from 27.5 to
  32.5 uA with the resized bleeds.
- Cause: the operating point started from 0 V on PG, the first solve was singular and gmin
  stepping took over; the figure was right, but the reader rightly fails on the warning.
- Fix: a .nodeset of PG near VDD - 0.57 V in benches/mirror.sp.
- Run: threshold at all five corners, no warning in any block log.

## Comparator offset not converged at the benches' step ceiling

- Symptom: with a new canceller, comparator_offset gave 1.55 mV at ff_hot at its 0.1 ns step
  ceiling, 0.03 mV with reltol 1e-5 and -0.16 mV with 1e-6; a scan of the input at ff_hot_wcs
  decided 1 at +0.25 to +0.75 mV, 0 at +1.0 mV and 1 again above.
- Cause: near the threshold the decision hangs on a few ps of the regeneration, and the kick's
  charge on SN's 50 fF was integrated with an error of about 1 mV of input.
- Fix: a 5 ps step ceiling in comparator.sp and comparator_offset.sp; the threshold then moves
  by about 0.1 mV between 5 and 2 ps and between reltol 1e-4 and 1e-5. The comparator bench
  takes about 3.5 minutes a corner instead of 75 s (review only, not in CI).
- Run: scratch scans at ff_hot_wcs, then `make review` decks at every corner.

## Kick-back cancellation tracked neither corner end

- Symptom: at the 5 ps ceiling the 1.75/0.2 um canceller gave -4.50 mV at ff_hot and -3.33 mV at
  ff_hot_wcs with SN's impedance, so the +-3 mV test of design review R4 failed there
  (crossing_comparator), with no margin at ss_cold (+2.37 mV).
- Cause: the width sets the mean, not the spread over the corners: at L = 0.2 um the
  canceller's charge is mostly overlap, which grows less from ss_cold to ff_hot than the pair's
  kick (design review R31).
- Fix: L = 0.25 um, width bisected at every corner to 1.58 um.
- Run: comparator and comparator_offset at the five corners and the four crossings, every
  decision right, offsets within -0.90 to +1.66 mV (schematic).

## Compensation node without a DC path

- Symptom: with the drawn OTA extracted, threshold's settle block logged "singular matrix:
  check node xclmp.ccz".
- Cause: XRZ sat between VGM and CCZ, so CCZ floated with VGM in power-down.
- Fix: XRZ on the VSS side of XCC.
- Run: threshold at tt with the drawn OTA extracted (scratch configuration), no warning.

## Threshold bench: a singular first solve at sf_cold with the drawn blocks

- Symptom: threshold at sf_cold, with the OTA and the comparator extracted, was voided by its
  own log check on "Warning: singular matrix: check nodes xdut.xarr.kb7 and xdut.xarr.kb2" in
  one bisection step's operating point (the same at ff_hot with an earlier drawing); dynamic
  gmin stepping then solved the point.
- Cause: the plain first solve of the operating point, with the keeper gates of the unselected
  rows on nodes that only leakage defines.
- Fix: `.options noopiter` in benches/threshold_path.inc, so each operating point starts with
  gmin stepping.
- Run: threshold at all five corners, no warning in any log.

## A node inside R_ML defined only by leakage

- Symptom: the threshold bench stopped at ss_cold in its block run of settle.sp with a
  singular operating point at the node between R_ML's two strips. Once settle.sp had
  rshunt=1e12 (as threshold_path.inc), the clean-clone run J still failed three ways: the
  threshold bench's margin block run at tt logged a singular matrix, threshold_margin at
  ss_cold converged only by ngspice's transient fallback, and with the planted compensation
  fault stab_read at ss_cold found no operating point at all, so the fault was caught by
  nothing.
- Cause: XSL first sat at R_ML's lower end. In the normal and margin-high modes it is off,
  so both strips hung from RTOP with no DC path but the switch's leakage, which is almost nil
  at -40 C.
- Fix: XSL moved to the top of R_ML (RTOP to RML) and R_ML's lower end to VSS, in the
  schematic and the layout, so every node of R_ML has a DC path in every mode. settle.sp
  keeps its rshunt. No bench logs a singular matrix or a transient fallback since, and the
  faulted stab_read reads 26.2 deg at ss_cold and 25.3 deg at fs_hot (1 Gohm).
- Run: J; then `signoff sim signoff/numbr.toml threshold_margin` at the five corners and
  stab_read at ss_cold and fs_hot in a clone with the fault patch (S3).

## Model: every bit unknown after the settle wait was cut

- Symptom: with N_SETTLE at 4, the bench around the model failed 1654 checks and left 18
  outputs unknown, each bit reading x.
- Cause: the model's default T_WAKE_NS was still 1000 ns, the old ten-cycle wait, so every
  strobe came "too early" (448 ns after the header).
- Fix: the default is 171 ns, the slowest bias settling measured in any mode (170.4 ns); the
  threshold bench sets its own value per corner from settle.sp.
- Run: `make seq-test` (S3).

## Idle current: clock-tree buffers behind a closed gate

- Symptom: with the gate in, the idle VDDD current was 5.52 uA against the 5 uA row.
- Cause: CTS balanced the latency of the ungated branch (the synchroniser) against the gated
  tree with five delay buffers, which toggle with CLK while the gate is closed.
- Fix: CTS without insertion delay; the synchroniser's paths into the gated flops take hold
  repair instead. Idle current 2.79 uA, slack at slow 0.196 ns and at fast 0.142 ns (S3,
  flow).

## Strobe gate: negative hold after clock gating

- Symptom: flow.py's check of the AND that makes SA_CLK gave -0.060 ns of hold at slow and
  -0.028 ns at fast once the other flops moved to the gated clock.
- Cause: the AND took CLK, so the clock tree put it on a branch of its own, and strb could
  change before CLK fell there.
- Fix: SA_CLK = gclk & strb, so the AND and strb's flop hang from the same gated tree. The
  strobe gate's hold is now the fast corner's worst hold, 0.142 ns (S3, flow).

## Gate-level mutant passes its timing simulation

- Symptom: a sequencer that decodes WL from a registered row and strb after its flops
  (design review R27) passed the bench around the model on RTL and on the routed netlist
  with its SDF at slow and at fast.
- Cause: the cells' path delays swallow the decoder's short pulses, so a timing simulation
  shows no glitch even where the structure allows one.
- Fix: a structural check in flow/sta.tcl that every select, enable and mode output starts
  at one flop and passes only buffers and inverters; 16 outputs fail it on the mutant and
  none on the design, and the mutant is planted as the fault seq_wl_decoded (S3, flow in a
  patched clone).

## Margin-high: strobed threshold low at fs_hot

- Symptom: in clamp_step with `--at mr=2` at fs_hot, a path at 0.98 R_TH read 1 (2 wrong
  decisions); the normal mode there decides right.
- Cause: margin-high halves every current of the read path, so SN moves half as far and the
  split at the strobe is about half that of the normal mode; at fs_hot the strobed threshold
  of margin-high lies about 5 % below its static one.
- Not fixed: no row asks for the strobed margin-high threshold within 2 %, margin_decisions
  (paths 20 % either side) decides right at every corner, and the error makes margin-high
  more lenient to blown fuses, never stricter to intact ones.
- Run: `signoff sim benches/review.toml clamp_step --corner fs_hot --at mr=2 --samples 0`
  (S3, schematic).

## CI over its 30 minutes with the margin benches

- Symptom: the clean-clone run J took 34.5 minutes and 174.3 CPU-minutes, against 21.3 and
  110.9 for the last run before the margin stage.
- Cause: from the run folders' times, the sign-off ran six benches at a time at full load for
  its 24 minutes, so every added second of simulation counted. The new rows without a
  `corners` key ran the flow and the gate-level benches once per analog corner, one after
  another at the end (about 100 s); margin_decisions added 680 s of runs; and the model
  fault reran the threshold bench at five corners beside the flow fault's ORFS run (419 s).
  Inside the threshold bench, the block runs for the model's supply currents (load_blocks.sp
  and pd.sp) took 113 s of the 175 s block chain at tt, for parameters no row reads.
- Fix: the sequencer's new rows at tt with a reason (they run at the flow's own corners),
  the supply-current block runs out of the threshold bench (the model carries the load and
  pd benches' figures as defaults), and margin_decisions' transients end at 171 ns, 12 ns
  after the strobe, with DC sweeps at 20 and 40 ohm steps. The threshold bench at tt and
  ss_cold then took 81 s of wall time together (S3).
- Run: J, then K (still 34.7 minutes with six jobs), then L with seven jobs, the blocks'
  sign-off beside the flow and the decoded word-line fault outside CI: 26.4 minutes and 161.9
  CPU-minutes (doc/design_review.rst, CI time).

## pd_load: a parameter signoff did not see

- Symptom: in J both pd_load rows gave no value: "the deck of bench pd_load never uses
  {t_pd_after}".
- Cause: to follow N_SETTLE, the deck had taken an offset t_pd_after and built t_pd from it in
  an expression; signoff looks for the row's parameter written as {t_pd_after} in the deck
  and found it only inside the expression.
- Fix: t_pd stays the parameter, at 1.303 and 1.248 us for four settle cycles, with the
  arithmetic in the deck's comment.
- Run: J; then pd_load at ff_hot with both values (S3).

## Model fault: the faulted threshold outside margin-high's sweep

- Symptom: in K every row was met, but the fault with the sense-node resistor's far end on VSS
  was not caught: the threshold bench gave no value at tt ("measure rx_h when: out of
  interval" in its margin block run), so model_agreement never went from pass to fail.
- Cause: with 20 uA taken from SN, margin-high's current at the threshold falls from 50 to
  about 30 uA and its threshold moves past the 7 kohm end of threshold_margin's sweep.
- Fix: margin-high's static sweep runs to 12 kohm (40 ohm steps). The fault now moves
  model_agreement to 12.7 to 25.9 % (L).
- Run: K; threshold at tt and ss_cold in a clone with the fault patch (S3), then L.

## margin_decisions: a stalled step with ML and MH through 1 kohm

- Symptom: in the clean-clone run M one margin_decisions run at sf_cold stopped at 4.7 ns
  with "Timestep too small" at node vdd, so neither margin row had a value there.
- Cause: not found. The only change from L was a 1 kohm resistor in series with each of ML
  and MH in threshold_path.inc, as the bench's other controls have; the inputs are static
  gates of the margin switches' buffers, so the resistor changes no operating point, and the
  stall is the kind the helper's first version met at a 1 ns step ceiling.
- Fix: the resistors are gone again (ML and MH straight from their sources, as in L, where
  every corner passed), with a comment beside them.
- Run: M, then N (doc/design_review.rst, CI time).

## Load current: row 5 over 320 uA with VDDD counted

- Symptom: row 5 counts both supplies over a load, and the load bench with VDDD added read
  383.23 uA at tt against 320 uA: VDD 303.82 uA and VDDD 79.41 uA (the load deck, then
  post_load.py on its log with the routed sequencer of that tree, S4).
- Cause: the load budget gave all of row 5 to VDD. On VDDD every flop but the synchroniser
  took every clock edge of the load, and a clocked flop draws about 0.5 uA at 10 MHz whether
  its data moves or not; the 64 flops of Q, which take one bit a cycle, drew most of it. On
  VDD the SN-to-PG resistor took 13.6 uA from PG during every intact bit, which the mirror
  repeats four times: 68 uA of the 329 uA drawn while bits are read (a scratch copy of the
  load deck over bits 0 to 11, with a 0 V source in each block's VDDA).
- Attempts (S4): Q gated by words and the word lines by row steps, 35.6 uA of VDDD; a buf_2
  clock tree, 30.9 uA but -0.03 ns of setup at slow (not kept); buf_4, 32.6 uA; the control
  flops gated too, 29.1 uA. The SN-to-PG resistor at 50, 60 and 90 kohm: 303.5, 296.9 and
  285.6 uA over the same bits; at 90 kohm strobe_shift at fs_hot rose to 3.89 % (row 2 %),
  and at 60 kohm it fell to 0.95 %. At 60 kohm the settle bench takes 206.2 ns in margin-low
  at ss_cold, against 165.4 at 30 kohm and 192.2 at 50 kohm, so the settle wait needs five
  cycles.
- Fix: ten gated-clock cells below the sequencer's gate (control flops, word lines, eight
  words of Q), a buf_4 clock tree, XRSN at 60 kohm, N_SETTLE 5 (wake 7.20 us).
- Run: load at tt 304.07 uA, VDD 273.09 and VDDD 30.98 uA, vdda_drop 26.76 mV (S4); the other
  rows as before at the corners run (read at ss_cold and ff_hot, margin_decisions at sf_cold,
  stab_read at fs_hot, stab_replica at tt, pd_load at ff_hot, threshold at all five corners
  in a scratch copy, S4), then P1 to P3.

## CI over its 30 minutes in the load-current stage

- Symptom: the clean-clone run P1 took 34.8 minutes and 209.3 CPU-minutes, and its sign-off
  failed on the planted READY fault, whose patch no longer applied to the gated RTL.
- Cause: the eleven whole-circuit runs (read and read_b at five corners, load) took 670 to
  813 s each beside six other jobs, two rounds of them in the spec check's 1596 s. A read at
  tt took 617 s on this tree and 625 s on the tree before this stage, side by side (S4), so
  the circuit did not slow it, and the fifth settle cycle adds 1 to 2 % to each long run.
  margin_decisions at tt alone took 178 s on both trees, where the margin stage gave it 90
  to 106 s a corner, so this machine runs the same work far slower than L's did.
- Attempts: reltol 5e-4 in read_body.inc and load.sp (P2, commit 36d2a30) took a third fewer
  time points, moved no figure of CI's reads and load by more than 0.07 ns, 0.4 mV or 0.01 uA,
  and gave 35.9 minutes and 200.8 CPU-minutes; but the whole margin-low read at sf_cold
  (review) stopped there on "Timestep too small" at 5.5 us, and read at ss_cold did the same
  at 1e-3. KLU cut a read by 12 % but logged a singular matrix on a noise node of the
  comparator, which voids a run.
- Fix: the planted bugs rewritten for the gated RTL (seq_ready_early adds its early step to
  the control gate's enable too). reltol is back at 1e-4, since every whole read runs there.
  CI's time stays on signoff/pending: every bench holds rows, and no regrouping brings the
  eleven long runs below two rounds of seven jobs.
- Run: P1, P2, then P3.
