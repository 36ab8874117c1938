comparator: decisions at +-3 mV and +-300 mV, strobe to SA_Q, kick-back and supply current

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.param vddd=1.2
.param vcm=0.48
.include ../cells/comparator.spice
.options method=gear reltol=1e-4

* supplies, 30 mV below vdd for the header's drop
VSA vdda_a 0 {vdd-0.03}
VSB vdda_b 0 {vdd-0.03}

* strobe: first rising edge at 20 ns, period 100 ns, 52 ns high (50 % to 50 %)
VCK ck 0 pulse(0 {vddd} 19.9n 0.2n 0.2n 51.8n 100n)
RCKA ck clka 50
RCKB ck clkb 50

* input sequence, dv in mV, each value applied at the falling edge before its strobe
* (t = 75 ns + 100 ns x k), 200 ps steps
VIN vin 0 pwl(
+ 0      {vcm+0.003}  74.9n  {vcm+0.003}  75.1n  {vcm-0.003}
+ 174.9n {vcm-0.003}  175.1n {vcm+0.300}
+ 274.9n {vcm+0.300}  275.1n {vcm-0.300}
+ 374.9n {vcm-0.300}  375.1n {vcm+0.003}
+ 474.9n {vcm+0.003}  475.1n {vcm-0.003}
+ 574.9n {vcm-0.003}  575.1n {vcm+0.300}
+ 674.9n {vcm+0.300}  675.1n {vcm-0.300}
+ 774.9n {vcm-0.300}  775.1n {vcm-0.300}
+ 874.9n {vcm-0.300}  875.1n {vcm+0.300}
+ 974.9n {vcm+0.300}  975.1n {vcm-0.003}
+ 1074.9n {vcm-0.003} 1075.1n {vcm+0.003}
+ 1174.9n {vcm+0.003} 1175.1n {vcm-0.300}
+ 1274.9n {vcm-0.300} 1275.1n {vcm+0.300}
+ 1374.9n {vcm+0.300} 1375.1n {vcm-0.003}
+ 1474.9n {vcm-0.003} 1475.1n {vcm+0.003} )
VCM vcm 0 {vcm}

* A: the review case, 1 kohm on each input
RPA vin inpa 1k
RNA vcm inna 1k
XA inpa inna clka vdda_a 0 qa vdda_a 0 comparator
CQA qa 0 5f

* B: the macro's impedances (PG 3 pF and 1.5 kohm, SN 50 fF fed through 100 kohm)
RPB vin inpb 100k
CPB inpb 0 50f
RNB vcm innb 1.5k
CNB innb 0 3p
XB inpb innb clkb vdda_b 0 qb vdda_b 0 comparator
CQB qb 0 5f

.control
* FIGURES
save v(vin) v(vcm) v(vdda_a) v(clka) v(qa) v(qb) v(inpa) v(inna) v(inpb) v(innb) v(xa.t) v(xa.ckn) i(vsa)
* A 5 ps step ceiling, as in comparator_offset: with 20 ps the decision within about 1 mV of
* the threshold depended on the step control.
tran 20p 1620n 0 5p
linearize
let tend = time[length(time) - 1]
let dt = 20p
let td = 20n
let tper = 100n
let ncyc = 16
let vcmv = v(vcm)[0]
let vdda = v(vdda_a)[0]
let vth = vecmax(v(clka))/2
* expected decisions, 1 = INP above INN (the dv sequence above)
let dvs = vector(16)
let dvs[0] = 0.003
let dvs[1] = -0.003
let dvs[2] = 0.3
let dvs[3] = -0.3
let dvs[4] = 0.003
let dvs[5] = -0.003
let dvs[6] = 0.3
let dvs[7] = -0.3
let dvs[8] = -0.3
let dvs[9] = 0.3
let dvs[10] = -0.003
let dvs[11] = 0.003
let dvs[12] = -0.3
let dvs[13] = 0.3
let dvs[14] = -0.003
let dvs[15] = 0.003
let npts = length(time)
let nerr = 0
let nerr_sn = 0
let tcq = 0
let ncq = 0
let kick_sn = 0
let tdrop = 0
let vsgmin = 10
let k = 0
while k < ncyc
  let ts = td + k*tper
  let i1 = floor((ts + 5n)/dt + 0.5)
  let i2 = floor((ts + tper)/dt + 0.5)
  if i2 > npts - 1
    let i2 = npts - 1
  end
  let want = 0
  if dvs[k] > 0
    let want = 1
  end
  * window check, A and B
  let qmin = vecmin(v(qa)[i1,i2])
  let qmax = vecmax(v(qa)[i1,i2])
  if want = 1
    if qmin < vth
      let nerr = nerr + 1
    end
  else
    if qmax > vth
      let nerr = nerr + 1
    end
  end
  let qmin = vecmin(v(qb)[i1,i2])
  let qmax = vecmax(v(qb)[i1,i2])
  if want = 1
    if qmin < vth
      let nerr_sn = nerr_sn + 1
    end
  else
    if qmax > vth
      let nerr_sn = nerr_sn + 1
    end
  end
  * strobe time at the pin: first sample at or above vddd/2 after ts - 2 ns
  let j = floor((ts - 2n)/dt)
  let tst = -1
  while j < i1
    if v(clka)[j] >= vth
      let tst = time[j]
      break
    end
    let j = j + 1
  end
  * strobe to SA_Q settled, for the cycles whose decision changes
  let prev = -1
  if k > 0
    let prev = 0
    if dvs[k-1] > 0
      let prev = 1
    end
  end
  if (prev >= 0) & (prev <> want) & (tst > 0)
    let j = floor(tst/dt)
    let tq = -1
    while j < i2
      if want = 1
        if v(qa)[j] >= 0.9*vdda
          let tq = time[j]
          break
        end
      else
        if v(qa)[j] <= 0.1*vdda
          let tq = time[j]
          break
        end
      end
      let j = j + 1
    end
    if tq < 0
      let tcq = 1
    else
      if tq - tst > tcq
        let tcq = tq - tst
      end
    end
    let ncq = ncq + 1
  end
  * kick on SN around the strobe
  let j1 = floor((ts - 1n)/dt + 0.5)
  let j2 = floor((ts + 5n)/dt + 0.5)
  let ks = vecmax(abs(v(inpb)[j1,j2] - v(vin)[j1,j2]))
  if ks > kick_sn
    let kick_sn = ks
  end
  * tail drop and pair source-gate voltage when CKN has fallen to 10 %
  let j = floor(ts/dt)
  let jt = -1
  while j < j2
    if v(xa.ckn)[j] <= 0.1*vdda
      let jt = j
      break
    end
    let j = j + 1
  end
  if jt < 0
    let tdrop = 1
  else
    let dr = vdda - v(xa.t)[jt]
    if dr > tdrop
      let tdrop = dr
    end
    let vsg = v(xa.t)[jt] - v(inna)[jt]
    if vsg < vsgmin
      let vsgmin = vsg
    end
  end
  let k = k + 1
end
* kick on PG (B's INN) from 1 ns before the first strobe to the end
let j1 = floor((td - 1n)/dt + 0.5)
let kick = 1000*vecmax(abs(v(innb)[j1,npts-1] - vcmv))
* mean supply current over the 16 cycles
let i1 = floor(td/dt + 0.5)
let i2 = floor((td + ncyc*tper)/dt + 0.5) - 1
let idd = -1e6*mean(i(vsa)[i1,i2])
let tcq_ns = tcq*1e9
let kick_sn_mv = 1000*kick_sn
let tdrop_mv = 1000*tdrop
if ncq < 8
  echo "comparator bench: only $&ncq decision changes found"
  let tcq_ns = 1000
end
if tend lt 1.619e-6
  echo "comparator bench: the transient stopped at $&tend s"
  let nerr = 1000
  let nerr_sn = 1000
end
echo "errors = $&nerr"
echo "errors_sn = $&nerr_sn"
echo "t_cq_ns = $&tcq_ns"
echo "kick_mv = $&kick"
echo "kick_sn_mv = $&kick_sn_mv"
echo "idd_ua = $&idd"
echo "tail_drop_mv = $&tdrop_mv"
echo "pair_vsg_v = $&vsgmin"
.endc
.end
