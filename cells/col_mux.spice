* col_mux: column transmission gates, their break-before-make drivers, and DIS
.subckt col_mux BL0 BL1 BL2 BL3 COLI0 COLI1 COLI2 COLI3 RBL DIS VDDA VSS
* A column turns on about 7 ns (the rppd and cmim delay) after COLI rises but off at once,
* so every address step opens a gap in which the bit lines are pulled low and DIS is high.
* COLUMN 0
XAN0 CA0 COLI0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ INV a: drives R
XAP0 CA0 COLI0 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XR0 CA0 CD0 VSS rppd w=0.5u l=63.2u b=0 m=1 $ 33 kohm: with the cmim sets the gap
XC0 CD0 VSS cap_cmim w=14u l=14u $ 300 fF
XBN0 DLY0 CD0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ INV b: senses the RC ramp
XBP0 DLY0 CD0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XNN1_0 COLB0 COLI0 NX0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ NAND(COLI, DLY)
XNN2_0 NX0 DLY0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XNP1_0 COLB0 COLI0 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 $ fast pull-up: off at once
XNP2_0 COLB0 DLY0 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XIN0 COL0 COLB0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ INV c: TG NMOS gate
XIP0 COL0 COLB0 VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
XTN0 BL0 COL0 RBL VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ TG NMOS: carries the read
XTP0 BL0 COLB0 RBL VDDA sg13_lv_pmos w=8u l=0.13u ng=2 $ TG PMOS
XPD0 BL0 COLB0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ BL pull-down while off
* COLUMN 1
XAN1 CA1 COLI1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ INV a: drives R
XAP1 CA1 COLI1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XR1 CA1 CD1 VSS rppd w=0.5u l=63.2u b=0 m=1 $ 33 kohm: with the cmim sets the gap
XC1 CD1 VSS cap_cmim w=14u l=14u $ 300 fF
XBN1 DLY1 CD1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ INV b: senses the RC ramp
XBP1 DLY1 CD1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XNN1_1 COLB1 COLI1 NX1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ NAND(COLI, DLY)
XNN2_1 NX1 DLY1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XNP1_1 COLB1 COLI1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 $ fast pull-up: off at once
XNP2_1 COLB1 DLY1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XIN1 COL1 COLB1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ INV c: TG NMOS gate
XIP1 COL1 COLB1 VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
XTN1 BL1 COL1 RBL VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ TG NMOS: carries the read
XTP1 BL1 COLB1 RBL VDDA sg13_lv_pmos w=8u l=0.13u ng=2 $ TG PMOS
XPD1 BL1 COLB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ BL pull-down while off
* COLUMN 2
XAN2 CA2 COLI2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ INV a: drives R
XAP2 CA2 COLI2 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XR2 CA2 CD2 VSS rppd w=0.5u l=63.2u b=0 m=1 $ 33 kohm: with the cmim sets the gap
XC2 CD2 VSS cap_cmim w=14u l=14u $ 300 fF
XBN2 DLY2 CD2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ INV b: senses the RC ramp
XBP2 DLY2 CD2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XNN1_2 COLB2 COLI2 NX2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ NAND(COLI, DLY)
XNN2_2 NX2 DLY2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XNP1_2 COLB2 COLI2 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 $ fast pull-up: off at once
XNP2_2 COLB2 DLY2 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XIN2 COL2 COLB2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ INV c: TG NMOS gate
XIP2 COL2 COLB2 VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
XTN2 BL2 COL2 RBL VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ TG NMOS: carries the read
XTP2 BL2 COLB2 RBL VDDA sg13_lv_pmos w=8u l=0.13u ng=2 $ TG PMOS
XPD2 BL2 COLB2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ BL pull-down while off
* COLUMN 3
XAN3 CA3 COLI3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ INV a: drives R
XAP3 CA3 COLI3 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XR3 CA3 CD3 VSS rppd w=0.5u l=63.2u b=0 m=1 $ 33 kohm: with the cmim sets the gap
XC3 CD3 VSS cap_cmim w=14u l=14u $ 300 fF
XBN3 DLY3 CD3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ INV b: senses the RC ramp
XBP3 DLY3 CD3 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XNN1_3 COLB3 COLI3 NX3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ NAND(COLI, DLY)
XNN2_3 NX3 DLY3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XNP1_3 COLB3 COLI3 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 $ fast pull-up: off at once
XNP2_3 COLB3 DLY3 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XIN3 COL3 COLB3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ INV c: TG NMOS gate
XIP3 COL3 COLB3 VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
XTN3 BL3 COL3 RBL VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ TG NMOS: carries the read
XTP3 BL3 COLB3 RBL VDDA sg13_lv_pmos w=8u l=0.13u ng=2 $ TG PMOS
XPD3 BL3 COLB3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ BL pull-down while off
* DIS = NOR(COL) = AND(COLB0..3)
XDN0 DISB COLB0 ND0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ NAND4 series stack
XDN1 ND0 COLB1 ND1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XDN2 ND1 COLB2 ND2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XDN3 ND2 COLB3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XDP0 DISB COLB0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XDP1 DISB COLB1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XDP2 DISB COLB2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XDP3 DISB COLB3 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XON DIS DISB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ output inverter to the clamp's DIS switch
XOP DIS DISB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
* RBL WIRE LOAD
XCRBL RBL VSS cparasitic c=20f $ RBL: 100 um of Metal2 from the mux to the read clamp
.ends col_mux
