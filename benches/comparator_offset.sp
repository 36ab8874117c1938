comparator: input offset by bisection, with the macro's input impedances and with 1 kohm sources

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.param vddd=1.2
.param vcm=0.48
.include ../cells/comparator.spice
.options method=gear reltol=1e-4

* supplies, 30 mV below vdd for the header's drop, and the strobe
VSA vdda_a 0 {vdd-0.03}
VSB vdda_b 0 {vdd-0.03}
VCK ck 0 pulse(0 {vddd} 19.9n 0.2n 0.2n 51.8n 100n)
RCKA ck clka 50
RCKB ck clkb 50
VCM vcm 0 {vcm}

* A: 1 kohm sources, VPA and VPB carry dv on top of VCM
VPA pa vcm 0
RPA pa inpa 1k
RNA vcm inna 1k
XA inpa inna clka vdda_a 0 qa vdda_a 0 comparator
CQA qa 0 5f

* B: the macro's impedances (PG 3 pF and 1.5 kohm, SN 50 fF fed through 100 kohm)
VPB pb vcm 0
RPB pb inpb 100k
CPB inpb 0 50f
RNB vcm innb 1.5k
CNB innb 0 3p
XB inpb innb clkb vdda_b 0 qb vdda_b 0 comparator
CQB qb 0 5f

.control
save v(qa) v(qb) v(vdda_a)
* BISECTION
* dv ranges in V. Trial 0 tries the low ends and trial 1 the high ends, which must decide
* 0 and 1, else the figure is printed as 1000.
let loa = -0.02
let hia = 0.02
let lob = -0.1
let hib = 0.1
let oka = 1
let okb = 1
let k = 0
while k < 18
  let ma = (loa + hia)/2
  let mb = (lob + hib)/2
  if k = 0
    let ma = loa
    let mb = lob
  end
  if k = 1
    let ma = hia
    let mb = hib
  end
  alter vpa dc = $&ma
  alter vpb dc = $&mb
  * A 5 ps step ceiling: at the default 0.1 ns the decision within about 1 mV of the
  * threshold flipped back and forth with dv at ff_hot, and the offset moved by 2 mV with reltol.
  tran 0.1n 170n 0 5p
  let n = length(v(qa))
  let tend = time[n-1]
  if tend lt 1.699e-7
    let oka = 0
    let okb = 0
    echo "comparator_offset: trial $&k stopped at $&tend s"
  end
  let vth = v(vdda_a)[0]/2
  let da = 0
  if v(qa)[n-1] > vth
    let da = 1
  end
  let db = 0
  if v(qb)[n-1] > vth
    let db = 1
  end
  if k = 0
    if da = 1
      let oka = 0
    end
    if db = 1
      let okb = 0
    end
  end
  if k = 1
    if da = 0
      let oka = 0
    end
    if db = 0
      let okb = 0
    end
  end
  if k > 1
    if da = 1
      let hia = ma
    else
      let loa = ma
    end
    if db = 1
      let hib = mb
    else
      let lob = mb
    end
  end
  destroy all
  let k = k + 1
end
let offa = 1000*(loa + hia)/2
let offb = 1000*(lob + hib)/2
if oka = 0
  echo "comparator_offset: 1 kohm case does not change sign over its range"
  let offa = 1000
end
if okb = 0
  echo "comparator_offset: macro case does not change sign over its range"
  let offb = 1000
end
echo "offset_mv = $&offb"
echo "offset_1k_mv = $&offa"
.endc
.end
