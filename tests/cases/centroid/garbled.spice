* mirror_core, extracted by Magic
.subckt mirror_core PG OUT RTOP VDDA VSS
X0 OUT PG VDDA VDDA sg13_lv_pmos w=6u l=2u
Cw0 OUT PG 3.0e-1x4
Cw1 PG VDDA 70f
.ends
