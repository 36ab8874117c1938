* ota5t: five-transistor OTA behind two matched PMOS source followers, for both clamps
* The inputs sit at 0.2 V, too low for an NMOS pair, so each is lifted by one Vsg first.
* OUT is the drain on the INN side and rises while V(INN) is below V(INP).
.subckt ota5t INP INN OUT VBN VBP VDDA VSS
* INPUT FOLLOWERS
* A matched pair, each its own instance, bulk on its own source to avoid the body effect.
* Their Vsg sets the tail node: wider followers lower it, which the open-fuse floor needs
* and the tail's headroom at ff_hot limits.
XFP  VSS INP LP LP    sg13_lv_pmos w=36u l=0.6u ng=8 $ follower on INP: Vsg 0.31 V at ff_hot, the tail 14 mV over vdsat
XFN  VSS INN LN LN    sg13_lv_pmos w=36u l=0.6u ng=8 $ follower on INN: the same device
XCP  LP  VBP VDDA VDDA sg13_lv_pmos w=8u l=1u ng=4  $ follower bias: four 2/1 um units, 13 uA
XCN  LN  VBP VDDA VDDA sg13_lv_pmos w=8u l=1u ng=4  $ the same on LN
* PAIR AND MIRROR LOAD
* Each of XM1, XM2, XL1 and XL2 is drawn as two halves in a common-centroid row (ABBA) with a
* shorted dummy at each end.
XM1  DP  LP  TAIL VSS sg13_lv_nmos w=5.6u l=2.8u ng=2 $ pair: 16 um^2 for offset, W/L 2 keeps Vgs and the floor
XM2  OUT LN  TAIL VSS sg13_lv_nmos w=5.6u l=2.8u ng=2 $ pair, output side
XPD1 VSS VSS VSS  VSS sg13_lv_nmos w=2.8u l=2.8u ng=1 $ pair row dummy, left end
XPD2 VSS VSS VSS  VSS sg13_lv_nmos w=2.8u l=2.8u ng=1 $ pair row dummy, right end
XL1  DP  DP  VDDA VDDA sg13_lv_pmos w=6u l=2.25u ng=2 $ mirror diode: 13.5 um^2, W/L 2.7 balances the offset of ss_cold and ff_hot
XL2  OUT DP  VDDA VDDA sg13_lv_pmos w=6u l=2.25u ng=2 $ mirror output
XLD1 VDDA VDDA VDDA VDDA sg13_lv_pmos w=3u l=2.25u ng=1 $ load row dummy, left end
XLD2 VDDA VDDA VDDA VDDA sg13_lv_pmos w=3u l=2.25u ng=1 $ load row dummy, right end
* TAIL
XT   TAIL VBN VSS VSS sg13_lv_nmos w=40u l=2u ng=5  $ five 8/2 um units, 12.5 uA: VGM climbs at 69 to 98 mV/ns (10-90 %) after a gap
.ends ota5t
