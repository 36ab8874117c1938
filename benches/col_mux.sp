* col_mux: break-before-make gap of the column drivers and DIS
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/col_mux.spice
.param vdd=1.2
* SOURCES
* one address step, COLI0 falling as COLI1 rises
VDDA vdda 0 {vdd}
V0 c0s 0 PULSE({vdd} 0 20n 200p 200p 200n 400n)
V1 c1s 0 PULSE(0 {vdd} 20n 200p 200p 200n 400n)
R0 c0s coli0 1k
R1 c1s coli1 1k
* MUX WITH ITS LOADS
* bit lines 60 fF each and RBL 0.5 pF, estimates
XDUT bl0 bl1 bl2 bl3 coli0 coli1 0 0 rbl dis vdda 0 col_mux
C0 bl0 0 60f
C1 bl1 0 60f
C2 bl2 0 60f
C3 bl3 0 60f
CR rbl 0 0.5p
IRBL vdda rbl 0
.ic v(bl0)=0.2 v(rbl)=0.2
.options method=gear reltol=1e-4
.param t_stop=80n
.csparam t_stop={t_stop}
.tran 20p {t_stop}
.control
run
* a stalled transient ends early and exits 0: no figure then
let tend = time[length(time) - 1]
if tend lt t_stop * 0.999999
  echo "error: the transient stopped at $&tend s of $&t_stop s"
  quit 1
end
let half = v(vdda)[0] / 2
meas tran toff0 when v(xdut.col0) = half fall=1
meas tran ton1 when v(xdut.col1) = half rise=1
meas tran tdisr when v(dis) = half rise=1
meas tran tdisf when v(dis) = half fall=1
meas tran tin when v(coli0) = half fall=1
let gap = (ton1 - toff0) * 1e9
let toff = (toff0 - tin) * 1e9
let disw = (tdisf - tdisr) * 1e9
meas tran blv find v(bl1) at=24n
let blmv = blv * 1000
echo "gap_ns = $&gap"
echo "t_off_ns = $&toff"
echo "dis_ns = $&disw"
echo "bl_mv = $&blmv"
.endc
.end
