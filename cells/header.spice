* header: PMOS power header from VDD to VDDA, its gate buffer, the VDDA decoupling, and the
* bias-enable switches that hold the read path off while EN is low.
*
* XHP: 64/0.3 um, ng = 8 (8 um fingers). Drop 19 mV while an intact bit is read at ss_cold,
*      1.08 V (load in a scratch copy, first 9 bits), leaving room under the 30 mV budget for
*      the steps' charge (whole load at ss_cold: 29.25 mV, peaks included); off-leakage about
*      123 nA at ff_hot, 1.32 V (scaled by width from 92 nA at 48 um; budget 150 nA; pd reads
*      172 nA in all, row 200 nA; design review R8). L = 0.3 um rather than 0.13 um is what brings the leakage
*      under budget. 48 um left 25 mV of drop and peaks of 54 mV (design notes).
* Gate buffer on VDD (the sequencer's HDR_N is a VDDD-level signal): two inverters, the
*      second 2/4 um driving the header gate (about 0.2 pF) in under 1 ns. L = 0.2 um to cut
*      their own leakage on VDD in power-down.
* Decoupling: one NMOS gate capacitor of twenty 10/5 um fingers (about 15 pF, 1000 um^2) on VDDA. Each
*      step draws about 0.2 pC in under a nanosecond (word-line and column drivers, DIS, the
*      comparator's reset and its decision), which the header (about 80 ohm) cannot supply in
*      time: with 3 pF the drop peaked 54 mV at ss_cold. VDDA is off in power-down, so their
*      gate leakage does not count there.
* EN buffer on VDDA: INV -> ENB -> INV -> ENI. While EN is low: PMOS switches hold PG and
*      VBP at VDDA (mirror and followers off), NMOS switches hold VGM, VGR and VBN at VSS.
*      Each switch is 1/0.3 um: strong enough to hold a node with the bias off, long enough
*      that its off-leakage (a few nA at ff_hot) is no error on the 27.5 uA reference.
.subckt header VDD VDDA HDR_N EN PG VBP VBN VGM VGR VSS
* HDR_N buffer, on VDD
XH1N HB HDR_N VSS VSS sg13_lv_nmos w=0.5u l=0.2u ng=1 $ stage 1: near minimum, drives only stage 2 (about 8 fF)
XH1P HB HDR_N VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1 $ stage 1 pull-up, 2 x the NMOS for an even trip point
XH2N HG HB VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 $ stage 2: drives the header gate
XH2P HG HB VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1 $ turns the header off: 4 um takes its gate to VDD in under 1 ns
XHP VDDA HG VDD VDD sg13_lv_pmos w=64u l=0.3u ng=8 $ header: 19 mV at 240 uA (ss_cold), about 123 nA off (ff_hot, scaled)
* VDDA decoupling
XCD VSS VDDA VSS VSS sg13_lv_nmos w=200u l=5u ng=20 $ MOS capacitor, 15 pF: twenty 10/5 um fingers hold VDDA through each step's current peaks
XCVA VDDA VSS cparasitic c=50f $ VDDA: 300 um of Metal3 strap to the blocks
* EN buffer, on VDDA
XE1N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum inverters: each drives a few 1/0.3 um switch gates (under 10 fF)
XE1P ENB EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 $ 2 x the NMOS for an even trip point
XE2N ENI ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ second stage: the same
XE2P ENI ENB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 $ 2 x the NMOS
* holds while EN is low
XSPG  PG  ENI VDDA VDDA sg13_lv_pmos w=1u l=0.3u ng=1 $ PG high: mirror off
XSVBP VBP ENI VDDA VDDA sg13_lv_pmos w=1u l=0.3u ng=1 $ VBP high: followers off
XSVGM VGM ENB VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ VGM low: read CG off
XSVGR VGR ENB VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ VGR low: replica CG off
XSVBN VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ VBN low: tails and bleeds off
.ends header
