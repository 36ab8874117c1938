* clamp: common gates of the read and replica clamps, bleeds, gap hold, SN resistor and bias
.subckt clamp RBL SN RTOP PG VGM VGR VBN VBP DIS EN VDDA VSS
* COMMON GATES
* Minimum L raises the CG's Vgs (the halo implant), which lifts VGM above the OTA's floor
* on an open fuse.
XCGM SN  VGM RBL  VSS sg13_lv_nmos w=24u l=0.13u ng=8 $ read CG: 8 fingers of 3 um, vds 0.15 V over vdsat at 130 uA (ss_cold)
XCGR PG  VGR RTOP VSS sg13_lv_nmos w=6u l=0.13u ng=2  $ replica CG: 2 of the same fingers, exactly 1/4
* BLEEDS
* One instance per unit, so that each gets its own mismatch draw.
XBM1 RBL  VBN VSS VSS sg13_lv_nmos w=24u l=2u ng=3   $ read bleed unit 1 of 4, 7.5 uA: holds VGM above the OTA's floor
XBM2 RBL  VBN VSS VSS sg13_lv_nmos w=24u l=2u ng=3   $ read bleed unit 2 of 4
XBM3 RBL  VBN VSS VSS sg13_lv_nmos w=24u l=2u ng=3   $ read bleed unit 3 of 4
XBM4 RBL  VBN VSS VSS sg13_lv_nmos w=24u l=2u ng=3   $ read bleed unit 4 of 4
XBR1 RTOP VBN VSS VSS sg13_lv_nmos w=24u l=2u ng=3   $ replica bleed, 7.5 uA
* GAP HOLD OF VGM
* While DIS is high the read OTA's tail current flows into XDD, which holds VGM one Vgs up.
* The CG then carries about the tail current, 12.5 uA, under the 30 uA bleed, so RBL stays low.
XDIS VGM DIS GD VSS sg13_lv_nmos w=8u l=0.13u ng=2   $ gap switch: under 10 mV at the 12.5 uA tail current
XDD  GD  GD  VSS VSS sg13_lv_nmos w=24u l=0.13u ng=8 $ hold diode: the CG's size, a high hold level for a short climb
* LOOP COMPENSATION
* The OTA's 16 um^2 pair and 13.5 um^2 load add phase lag near crossover, so XCC has a series
* resistor: its zero gives the phase back without a larger capacitor, which would slow the
* climb of VGM after each gap.
* The resistor sits on the VSS side, so CCZ keeps a DC path while VGM floats in power-down.
XCC  VGM CCZ cap_cmim w=11u l=11u                   $ 180 fF: crossover 37 MHz on an open fuse, 65 deg or more
XRZ  CCZ VSS VSS rppd w=0.5u l=27u b=0 m=1          $ 13.9 kohm: zero at 64 MHz
XCCR VGR VSS cap_cmim w=12u l=12u                   $ 215 fF: 65 deg in the replica loop
* SENSE-NODE RESISTOR
XRSN SN  PG  VSS rppd w=0.5u l=115.5u b=0 m=1       $ 60 kohm (231 squares + heads): SN settles in a few ns, no current at SN = PG
* BIAS
XEN  ENB EN  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ EN inverter
XEP  ENB EN  VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1 $ 2 x the NMOS, drives only XSW
XSW  RB  ENB VDDA VDDA sg13_lv_pmos w=2u   l=0.3u  ng=1 $ bias enable: a few mV at 5 uA
XRB  RB  VBN VSS rppd w=0.5u l=350u b=0 m=1            $ 182 kohm: 5 uA at tt
XDN  VBN VBN VSS VSS  sg13_lv_nmos w=16u l=2u ng=2      $ NMOS diode, two 8/2 um units
XNP  VBP VBN VSS VSS  sg13_lv_nmos w=8u  l=2u ng=1      $ one unit into the PMOS diode, 3.4 uA at its drain voltage
XDP  VBP VBP VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1      $ PMOS diode: one 2/1 um unit sets VBP
* ESTIMATED WIRE LOADS
XCVBN VBN VSS cparasitic c=20f $ VBN: about 150 um of Metal2 to both OTA tails and the bleeds
XCVBP VBP VSS cparasitic c=15f $ VBP: about 100 um to the four follower bias devices
XCVGM VGM VSS cparasitic c=10f $ VGM: about 50 um from the read OTA to the CG gate
.ends clamp
