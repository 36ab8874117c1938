* header: PMOS power header, its gate buffer, the VDDA decoupling and the bias-enable switches
.subckt header VDD VDDA HDR_N EN HG PG VBP VBN VGM VGR VSS
* HDR_N BUFFER ON VDD
* The devices that are off in power-down leak from VDD, so each has the length at which the
* kit's device leaks least: 0.2 um for the PMOS, the minimum for the NMOS, whose off-current
* at ff_hot rises with L (7 nA/um at 0.13 um, 21 nA/um at 0.2 um).
XH1N HB HDR_N VSS VSS sg13_lv_nmos w=0.5u l=0.2u ng=1 $ stage 1: near minimum, drives only stage 2 (about 8 fF)
XH1P HB HDR_N VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1 $ stage 1 pull-up, 2 x the NMOS for an even trip point
XH2N HG HB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ turns the header on: its gate to 10 % in 0.9 ns (1.25 ns at ss_cold)
XH2P HG HB VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1 $ turns the header off: its gate to 90 % in 0.9 ns (1.0 ns at ss_cold)
* HEADER
* L = 0.3 um gives the least off-current for the on-resistance; the width is what the
* power-down row leaves at ff_hot.
XHP VDDA HG VDD VDD sg13_lv_pmos w=88u l=0.3u ng=11 $ 54 ohm at tt, about 165 nA off at ff_hot
* VDDA DECOUPLING
XCD VSS VDDA VSS VSS sg13_lv_nmos w=330u l=5u ng=33 $ MOS capacitor, 21 pF at tt: holds VDDA through each step's current peaks
XCVA VDDA VSS cparasitic c=50f $ VDDA: 300 um of Metal3 strap to the blocks
* EN BUFFER ON VDDA
XE1N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum inverters: each drives a few 1/0.3 um switch gates (under 10 fF)
XE1P ENB EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 $ 2 x the NMOS for an even trip point
XE2N ENI ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ second stage: the same
XE2P ENI ENB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 $ 2 x the NMOS
* HOLDS WHILE EN IS LOW
* 1/0.3 um each, long enough that the off-leakage is no error on the 32.5 uA reference.
XSPG  PG  ENI VDDA VDDA sg13_lv_pmos w=1u l=0.3u ng=1 $ PG high: mirror off
XSVBP VBP ENI VDDA VDDA sg13_lv_pmos w=1u l=0.3u ng=1 $ VBP high: followers off
XSVGM VGM ENB VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ VGM low: read CG off
XSVGR VGR ENB VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ VGR low: replica CG off
XSVBN VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ VBN low: tails and bleeds off
.ends header
