rref: the 8 kohm reference resistor alone, at 0.2 V
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/mirror_core.spice
.param vdd=1.2
.param vddd=1.2

VDDA vdda 0 {vdd}
XDUT vdda vdda rtop vdda 0 mirror_core $ PG and OUT at VDDA: every unit off
VRT rtop 0 0.2

.options reltol=1e-5
.control
op
let iref = -i(vrt)
let rref = 0.2 / iref
let irefu = 1e6 * iref
echo "rref_ohm = $&rref"
echo "iref_ua = $&irefu"
.endc
.end
