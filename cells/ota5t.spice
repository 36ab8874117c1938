* ota5t: five-transistor OTA behind two matched PMOS source followers, for both clamps
* The inputs sit at 0.2 V, too low for an NMOS pair, so each is lifted by one Vsg first.
* OUT is the drain on the INN side and rises while V(INN) is below V(INP).
.subckt ota5t INP INN OUT VBN VBP VDDA VSS
* INPUT FOLLOWERS
* A matched pair, each its own instance, bulk on its own source to avoid the body effect.
XFP  VSS INP LP LP    sg13_lv_pmos w=16u l=0.3u ng=2 $ follower on INP: short L for a fast source node, wide for tail headroom at ff_hot
XFN  VSS INN LN LN    sg13_lv_pmos w=16u l=0.3u ng=2 $ follower on INN: the same device
XCP  LP  VBP VDDA VDDA sg13_lv_pmos w=8u l=1u ng=4  $ follower bias: four 2/1 um units, 10 uA
XCN  LN  VBP VDDA VDDA sg13_lv_pmos w=8u l=1u ng=4  $ the same on LN
* PAIR AND MIRROR LOAD
XM1  DP  LP  TAIL VSS sg13_lv_nmos w=2u l=1u ng=1   $ pair: W/L 2, moderate inversion, wide linear range, low tail node
XM2  OUT LN  TAIL VSS sg13_lv_nmos w=2u l=1u ng=1   $ pair, output side: vds >= 0.13 V at every corner at threshold
XL1  DP  DP  VDDA VDDA sg13_lv_pmos w=2u l=0.5u ng=1 $ mirror diode: small, for a fast mirror pole
XL2  OUT DP  VDDA VDDA sg13_lv_pmos w=2u l=0.5u ng=1 $ mirror output
* TAIL
XT   TAIL VBN VSS VSS sg13_lv_nmos w=48u l=2u ng=6  $ six 8/2 um units, 15 uA, about 60 mV/ns on VGM
.ends ota5t
