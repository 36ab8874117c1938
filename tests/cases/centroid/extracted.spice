* mirror_core, extracted by Magic
.subckt mirror_core PG OUT RTOP VDDA VSS
X0 OUT PG VDDA VDDA sg13_lv_pmos w=6u l=2u
X1 PG PG VDDA VDDA sg13_lv_pmos w=6u l=2u
Cw0 OUT PG 3.0e-14
Cw1 PG VDDA 70f
Cw2 OUT VDDA
+ 4.5e-14
Cw3 PG VSS 0.002p
Cw4 RTOP VSS 2.3f
.ends
.subckt other PG OUT
C9 PG OUT 1n
.ends
