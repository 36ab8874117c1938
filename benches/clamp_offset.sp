clamp_offset: offsets of the read and replica clamps at their forced source currents
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/clamp.spice
.include ../cells/ota5t.spice
.param vdd=1.2
.param vddd=1.2
.param vpg={vdd-0.59} $ mirror gate: header drop 20 mV, Vsg 0.57 V at 32.5 uA (tt)

* supply, reference and controls
VDDA vdda 0 {vdd-0.02} $ header drop at threshold
VREFS vrefs 0 0.2
RVREF vrefs vref 1k
VEN ens 0 {vddd}
REN ens en 1k
VDS diss 0 0
RDS diss dis 1k

* forced points
IRBL rbl 0 100u $ fuse path at threshold; the read CG carries 130 uA with its bleed
IRT rtop 0 25u   $ in place of R_REF; the replica CG carries 32.5 uA
VSN sn 0 {vpg}
VPG pg 0 {vpg}

* clamp and its two OTAs
XOTAR vref rbl vgm vbn vbp vdda 0 ota5t
XOTAP vref rtop vgr vbn vbp vdda 0 ota5t
XCLMP rbl sn rtop pg vgm vgr vbn vbp dis en vdda 0 clamp

.options method=gear reltol=1e-5
.control
op
let vosm = 1000 * (v(rbl) - v(vref))
let vosr = 1000 * (v(rtop) - v(vref))
let icgm = -1e6 * i(vsn)
let icgr = -1e6 * i(vpg)
let idd = -1e6 * i(vdda)
let vgmv = v(vgm)
let vgrv = v(vgr)
echo "vos_read_mv = $&vosm"
echo "vos_rep_mv = $&vosr"
echo "icg_read_ua = $&icgm"
echo "icg_rep_ua = $&icgr"
echo "idd_clamp_ua = $&idd"
echo "vgm_v = $&vgmv"
echo "vgr_v = $&vgrv"
.endc
.end
