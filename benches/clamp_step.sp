* clamp_step: the make transient of the read clamp after a column gap, and the strobed decision
*
* header + mirror_core + clamp + both ota5t + comparator + col_mux, wired as in numbr_analog.
* Two bit lines: BL0 carries the bit before (RPREV), BL1 the fuse under test (RFUT); each BL
* has 60 fF (16 select junctions and wire) and RBL 0.5 pF (TG junctions, clamp, wire, an
* estimate). The fuse path is the bench resistor plus the mux TG. Controls from bench sources
* through 1 kohm with 200 ps edges, at the sequencer's timing with the shortest clock low
* phase (48 ns):
*   t = 100 ns  column 0 on (the bit before);            t = 148 ns  strobe
*   t = 200 ns  column 0 off, column 1 on; col_mux opens its gap (DIS high, VGM held, BLs low)
*               and closes it 5 to 13 ns later (the gap end: DIS falling through VDDA/2);
*   t = 248 ns  strobe (SA_CLK high for 52 ns); SA_Q read at 299 ns.
* First the static threshold: column 1 on in DC, RFUT swept until V(SN) = V(PG)
* (rth_static_ohm, the bench resistor; the TG adds about 100 ohm). Then six transients:
*   1, 2  bit before 500 ohm (intact: SN low, VGM at the top), RFUT = 0.98 and 1.02 x R_TH
*   3, 4  bit before 1 Gohm (open: SN at VDDA), RFUT = 0.98 and 1.02 x R_TH
*   5     500 ohm, then 1 Gohm (the largest RBL overshoot)
*   6     1 Gohm, then 500 ohm
* Figures:
*   sn_pg_098_mv, sn_pg_102_mv  V(SN) - V(PG) 30 ns after the gap end, worst of the two bits
*         before (the largest for 0.98 x R_TH, which must be < 0; the smallest for 1.02 x R_TH,
*         which must be > 0): both signs right = the threshold decided at 30 ns is within 2%
*         of the static one
*   sn_pg_098_strobe_mv, sn_pg_102_strobe_mv  the same at the strobe (248 ns)
*   strobe_errors   comparator decisions (SA_Q) that differ from the static answer, of six
*   rbl_overshoot_mv  largest V(RBL) - VREF after the gap end, of all six
*   vfuse_peak_v      largest V(BL1) (the fuse under test) after the gap end, of all six
*   gap_min_ns, gap_max_ns  width of DIS (VDDA/2 to VDDA/2)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/header.spice
.include ../cells/mirror_core.spice
.include ../cells/clamp.spice
.include ../cells/ota5t.spice
.include ../cells/comparator.spice
.include ../cells/col_mux.spice
.param vdd=1.2
VDD vdds 0 {vdd}
RVDD vdds vdd 1
VPV pv 0 {vdd}
RPV pv 0 1meg
VREFS vrefs 0 0.2
RVREF vrefs vref 1k
CVREF vref 0 30f
VHN hns 0 0
RHN hns hdr_n 1k
VEN ens 0 {vdd}
REN ens en 1k
VCL0 cl0s 0 PULSE(0 {vdd} 100n 200p 200p 100n 1)
RCL0 cl0s coli0 1k
VCL1 cl1s 0 PULSE(0 {vdd} 200n 200p 200p 100n 1)
RCL1 cl1s coli1 1k
VSA sas 0 PULSE(0 {vdd} 148n 200p 200p 52n 100n)
RSA sas sa_clk 1k
VLO lo 0 0
RLO lo low 1k
XHDR vdd vdda hdr_n en pg vbp vbn vgm vgr 0 header
XMIR pg sn rtop vdda 0 mirror_core
XCLMP rbl sn rtop pg vgm vgr vbn vbp dis en vdda 0 clamp
XOTAR vref rbl vgm vbn vbp vdda 0 ota5t
XOTAP vref rtop vgr vbn vbp vdda 0 ota5t
XCMP sn pg sa_clk sa_q vdda 0 comparator
CSAQ sa_q 0 5f
CSN sn 0 15f
XMUX bl0 bl1 bl2 bl3 coli0 coli1 low low rbl dis vdda 0 col_mux
CB0 bl0 0 60f
CB1 bl1 0 60f
CB2 bl2 0 60f
CB3 bl3 0 60f
RB2 bl2 0 500
RB3 bl3 0 500
CRBL rbl 0 0.5p
RPREV bl0 0 500
RFUT bl1 0 2000
.options method=gear reltol=1e-4
.save v(sn) v(pg) v(rbl) v(vgm) v(dis) v(sa_q) v(vref) v(pv) v(bl1)
.control
op
let vdv = v(pv)
set vdd_s = "$&vdv"
let hv = 0.5 * vdv
set hv_s = "$&hv"
* the static threshold: column 1 on in DC, no strobe; fuse swept until V(SN) = V(PG)
alter @vcl0[pulse] = [ 0 0 0 200p 200p 1 2 ]
alter @vcl1[pulse] = [ $vdd_s $vdd_s 0 200p 200p 1 2 ]
alter @vsa[pulse] = [ 0 0 0 200p 200p 1 2 ]
dc rfut 1000 3500 5
let dsp = v(sn) - v(pg)
meas dc rx when dsp = 0 cross=1
set rth = "$&rx"
let rlo = 0.98 * rx
let rhi = 1.02 * rx
set rlo_s = "$&rlo"
set rhi_s = "$&rhi"
alter @vcl0[pulse] = [ 0 $vdd_s 100n 200p 200p 100n 1 ]
alter @vcl1[pulse] = [ 0 $vdd_s 200n 200p 200p 100n 1 ]
alter @vsa[pulse] = [ 0 $vdd_s 148n 200p 200p 52n 100n ]
* cases: bit before (500 ohm intact or 1 Gohm open) and fuse under test
* case 1
alter rprev = 500
alter rfut = $rlo_s
tran 0.05n 300n
let dsp = v(sn) - v(pg)
meas tran tgs when v(dis) = $hv_s rise=1 from=199n
meas tran tge when v(dis) = $hv_s fall=1 from=201n
let gap = (tge - tgs) * 1e9
let t30 = tge + 30n
set t30_s = "$&t30"
set tge_s = "$&tge"
meas tran d30 find dsp at=$t30_s
meas tran dst find dsp at=248n
meas tran qd find v(sa_q) at=299n
meas tran rmax max v(rbl) from=$tge_s to=300n
meas tran vrf find v(vref) at=299n
meas tran fmax max v(bl1) from=$tge_s to=300n
let ov = 1000 * (rmax - vrf)
let d30m = 1000 * d30
let dstm = 1000 * dst
let qb = qd gt $hv_s
set gap_1 = "$&gap"
set d30_1 = "$&d30m"
set dst_1 = "$&dstm"
set q_1 = "$&qb"
set ov_1 = "$&ov"
set fm_1 = "$&fmax"
echo "case 1: prev 500 fut $rlo_s: gap $&gap ns, SN-PG $&d30m mV at 30 ns, $&dstm mV at the strobe, SA_Q $&qb, RBL peak over VREF $&ov mV"
* case 2
alter rprev = 500
alter rfut = $rhi_s
tran 0.05n 300n
let dsp = v(sn) - v(pg)
meas tran tgs when v(dis) = $hv_s rise=1 from=199n
meas tran tge when v(dis) = $hv_s fall=1 from=201n
let gap = (tge - tgs) * 1e9
let t30 = tge + 30n
set t30_s = "$&t30"
set tge_s = "$&tge"
meas tran d30 find dsp at=$t30_s
meas tran dst find dsp at=248n
meas tran qd find v(sa_q) at=299n
meas tran rmax max v(rbl) from=$tge_s to=300n
meas tran vrf find v(vref) at=299n
meas tran fmax max v(bl1) from=$tge_s to=300n
let ov = 1000 * (rmax - vrf)
let d30m = 1000 * d30
let dstm = 1000 * dst
let qb = qd gt $hv_s
set gap_2 = "$&gap"
set d30_2 = "$&d30m"
set dst_2 = "$&dstm"
set q_2 = "$&qb"
set ov_2 = "$&ov"
set fm_2 = "$&fmax"
echo "case 2: prev 500 fut $rhi_s: gap $&gap ns, SN-PG $&d30m mV at 30 ns, $&dstm mV at the strobe, SA_Q $&qb, RBL peak over VREF $&ov mV"
* case 3
alter rprev = 1e9
alter rfut = $rlo_s
tran 0.05n 300n
let dsp = v(sn) - v(pg)
meas tran tgs when v(dis) = $hv_s rise=1 from=199n
meas tran tge when v(dis) = $hv_s fall=1 from=201n
let gap = (tge - tgs) * 1e9
let t30 = tge + 30n
set t30_s = "$&t30"
set tge_s = "$&tge"
meas tran d30 find dsp at=$t30_s
meas tran dst find dsp at=248n
meas tran qd find v(sa_q) at=299n
meas tran rmax max v(rbl) from=$tge_s to=300n
meas tran vrf find v(vref) at=299n
meas tran fmax max v(bl1) from=$tge_s to=300n
let ov = 1000 * (rmax - vrf)
let d30m = 1000 * d30
let dstm = 1000 * dst
let qb = qd gt $hv_s
set gap_3 = "$&gap"
set d30_3 = "$&d30m"
set dst_3 = "$&dstm"
set q_3 = "$&qb"
set ov_3 = "$&ov"
set fm_3 = "$&fmax"
echo "case 3: prev 1e9 fut $rlo_s: gap $&gap ns, SN-PG $&d30m mV at 30 ns, $&dstm mV at the strobe, SA_Q $&qb, RBL peak over VREF $&ov mV"
* case 4
alter rprev = 1e9
alter rfut = $rhi_s
tran 0.05n 300n
let dsp = v(sn) - v(pg)
meas tran tgs when v(dis) = $hv_s rise=1 from=199n
meas tran tge when v(dis) = $hv_s fall=1 from=201n
let gap = (tge - tgs) * 1e9
let t30 = tge + 30n
set t30_s = "$&t30"
set tge_s = "$&tge"
meas tran d30 find dsp at=$t30_s
meas tran dst find dsp at=248n
meas tran qd find v(sa_q) at=299n
meas tran rmax max v(rbl) from=$tge_s to=300n
meas tran vrf find v(vref) at=299n
meas tran fmax max v(bl1) from=$tge_s to=300n
let ov = 1000 * (rmax - vrf)
let d30m = 1000 * d30
let dstm = 1000 * dst
let qb = qd gt $hv_s
set gap_4 = "$&gap"
set d30_4 = "$&d30m"
set dst_4 = "$&dstm"
set q_4 = "$&qb"
set ov_4 = "$&ov"
set fm_4 = "$&fmax"
echo "case 4: prev 1e9 fut $rhi_s: gap $&gap ns, SN-PG $&d30m mV at 30 ns, $&dstm mV at the strobe, SA_Q $&qb, RBL peak over VREF $&ov mV"
* case 5
alter rprev = 500
alter rfut = 1e9
tran 0.05n 300n
let dsp = v(sn) - v(pg)
meas tran tgs when v(dis) = $hv_s rise=1 from=199n
meas tran tge when v(dis) = $hv_s fall=1 from=201n
let gap = (tge - tgs) * 1e9
let t30 = tge + 30n
set t30_s = "$&t30"
set tge_s = "$&tge"
meas tran d30 find dsp at=$t30_s
meas tran dst find dsp at=248n
meas tran qd find v(sa_q) at=299n
meas tran rmax max v(rbl) from=$tge_s to=300n
meas tran vrf find v(vref) at=299n
meas tran fmax max v(bl1) from=$tge_s to=300n
let ov = 1000 * (rmax - vrf)
let d30m = 1000 * d30
let dstm = 1000 * dst
let qb = qd gt $hv_s
set gap_5 = "$&gap"
set d30_5 = "$&d30m"
set dst_5 = "$&dstm"
set q_5 = "$&qb"
set ov_5 = "$&ov"
set fm_5 = "$&fmax"
echo "case 5: prev 500 fut 1e9: gap $&gap ns, SN-PG $&d30m mV at 30 ns, $&dstm mV at the strobe, SA_Q $&qb, RBL peak over VREF $&ov mV"
* case 6
alter rprev = 1e9
alter rfut = 500
tran 0.05n 300n
let dsp = v(sn) - v(pg)
meas tran tgs when v(dis) = $hv_s rise=1 from=199n
meas tran tge when v(dis) = $hv_s fall=1 from=201n
let gap = (tge - tgs) * 1e9
let t30 = tge + 30n
set t30_s = "$&t30"
set tge_s = "$&tge"
meas tran d30 find dsp at=$t30_s
meas tran dst find dsp at=248n
meas tran qd find v(sa_q) at=299n
meas tran rmax max v(rbl) from=$tge_s to=300n
meas tran vrf find v(vref) at=299n
meas tran fmax max v(bl1) from=$tge_s to=300n
let ov = 1000 * (rmax - vrf)
let d30m = 1000 * d30
let dstm = 1000 * dst
let qb = qd gt $hv_s
set gap_6 = "$&gap"
set d30_6 = "$&d30m"
set dst_6 = "$&dstm"
set q_6 = "$&qb"
set ov_6 = "$&ov"
set fm_6 = "$&fmax"
echo "case 6: prev 1e9 fut 500: gap $&gap ns, SN-PG $&d30m mV at 30 ns, $&dstm mV at the strobe, SA_Q $&qb, RBL peak over VREF $&ov mV"
* summary (expected SA_Q: 0 for 0.98 x R_TH and 500 ohm, 1 for 1.02 x R_TH and 1 Gohm)
let wrong = $q_1 + (1 - $q_2) + $q_3 + (1 - $q_4) + (1 - $q_5) + $q_6
let ovs = max(max(max($ov_1, $ov_2), max($ov_3, $ov_4)), max($ov_5, $ov_6))
let d98 = max($d30_1, $d30_3)
let d102 = min($d30_2, $d30_4)
let s98 = max($dst_1, $dst_3)
let s102 = min($dst_2, $dst_4)
let gmin = min(min(min($gap_1, $gap_2), min($gap_3, $gap_4)), min($gap_5, $gap_6))
let gmax = max(max(max($gap_1, $gap_2), max($gap_3, $gap_4)), max($gap_5, $gap_6))
echo "rth_static_ohm = $rth"
echo "rbl_overshoot_mv = $&ovs"
echo "sn_pg_098_mv = $&d98"
echo "sn_pg_102_mv = $&d102"
echo "sn_pg_098_strobe_mv = $&s98"
echo "sn_pg_102_strobe_mv = $&s102"
let fpk = max(max(max($fm_1, $fm_2), max($fm_3, $fm_4)), max($fm_5, $fm_6))
echo "vfuse_peak_v = $&fpk"
echo "gap_min_ns = $&gmin"
echo "gap_max_ns = $&gmax"
echo "strobe_errors = $&wrong"
.endc
.end
