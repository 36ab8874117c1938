bleed: read and replica bleed currents of the clamp alone, RBL and RTOP at 0.2 V
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/clamp.spice
.param vdd=1.2
.param vddd=1.2
.param vpg={vdd-0.59} $ mirror gate: header drop 20 mV, Vsg 0.57 V at 32.5 uA (tt)

* supply and controls
VDDA vdda 0 {vdd-0.02} $ header drop at threshold
VEN ens 0 {vddd}
REN ens en 1k
VDS diss 0 0
RDS diss dis 1k

* forced points
VRBL rbl 0 0.2
VRT rtop 0 0.2
VSN sn 0 {vpg}
VPG pg 0 {vpg}

* both common gates off
XDUT rbl sn rtop pg 0 0 vbn vbp dis en vdda 0 clamp

.options reltol=1e-5
.control
op
let ib = -1e6 * i(vrbl)
let ibr = -1e6 * i(vrt)
let ratio = ib / ibr
let idd = -1e6 * i(vdda)
let vbnv = v(vbn)
echo "ib_ua = $&ib"
echo "ibr_ua = $&ibr"
echo "bleed_ratio = $&ratio"
echo "idd_bias_ua = $&idd"
echo "vbn_v = $&vbnv"
.endc
.end
