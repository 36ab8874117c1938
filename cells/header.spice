* header: PMOS power header, its gate buffer, the VDDA decoupling and the bias-enable switches
.subckt header VDD VDDA HDR_N EN HG PG VBP VBN VGM VGR VSS
* HDR_N BUFFER ON VDD
* L = 0.2 um cuts the buffer's own leakage from VDD in power-down.
XH1N HB HDR_N VSS VSS sg13_lv_nmos w=0.5u l=0.2u ng=1 $ stage 1: near minimum, drives only stage 2 (about 8 fF)
XH1P HB HDR_N VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1 $ stage 1 pull-up, 2 x the NMOS for an even trip point
XH2N HG HB VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 $ stage 2: drives the header gate
XH2P HG HB VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1 $ turns the header off: 4 um takes its gate to VDD in under 1 ns
* HEADER
XHP VDDA HG VDD VDD sg13_lv_pmos w=64u l=0.3u ng=8 $ L = 0.3 um keeps the off-leakage under budget, 19 mV at 240 uA (ss_cold)
* VDDA DECOUPLING
XCD VSS VDDA VSS VSS sg13_lv_nmos w=200u l=5u ng=20 $ MOS capacitor, 15 pF: holds VDDA through each step's current peaks
XCVA VDDA VSS cparasitic c=50f $ VDDA: 300 um of Metal3 strap to the blocks
* EN BUFFER ON VDDA
XE1N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum inverters: each drives a few 1/0.3 um switch gates (under 10 fF)
XE1P ENB EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 $ 2 x the NMOS for an even trip point
XE2N ENI ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ second stage: the same
XE2P ENI ENB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 $ 2 x the NMOS
* HOLDS WHILE EN IS LOW
* 1/0.3 um each, long enough that the off-leakage is no error on the 27.5 uA reference.
XSPG  PG  ENI VDDA VDDA sg13_lv_pmos w=1u l=0.3u ng=1 $ PG high: mirror off
XSVBP VBP ENI VDDA VDDA sg13_lv_pmos w=1u l=0.3u ng=1 $ VBP high: followers off
XSVGM VGM ENB VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ VGM low: read CG off
XSVGR VGR ENB VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ VGR low: replica CG off
XSVBN VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ VBN low: tails and bleeds off
.ends header
