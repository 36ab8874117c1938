cmp_offset: comparator input offset with the macro's input impedances, by bisection
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/comparator.spice
.param vdd=1.2
.param vddd=1.2
.param vcm={vdd-0.59} $ PG: 20 mV of header drop and Vsg 0.57 V at 32.5 uA (tt)

* supply, strobe and common mode
VDDA vdda 0 {vdd-0.02} $ header drop at threshold, 20 mV in every block run (13 mV at tt)
VCK ck 0 pulse(0 {vddd} 19.9n 0.2n 0.2n 51.8n 100n)
RCK ck clk 50 $ clock source, as in the read benches
VCM vcm 0 {vcm}

* inputs: PG as 3 pF parallel to 1.5 kohm, SN as in zsn
VP p vcm 0
RP p inp 11.7k $ SN at low frequency (zsn at tt)
CP inp 0 150f $ SN at 100 MHz (zsn at tt, 135 fF) and its 15 fF of wire
RN vcm inn 1.5k $ PG's impedance, as in comparator_offset
CN inn 0 3p $ PG's capacitance, as in comparator_offset
XDUT inp inn clk vdda 0 q vdda 0 comparator
CQ q 0 5f $ the sequencer's input pin

.options method=gear reltol=1e-4
.control
save v(q) v(vdda)

* both ends first, then eight halvings of 80 mV (0.31 mV)
let lo = -0.04
let hi = 0.04
let ok = 1
let k = 0
while k < 10
  let dv = (lo + hi) / 2
  if k = 0
    let dv = lo
  end
  if k = 1
    let dv = hi
  end
  alter vp dc = $&dv
  tran 0.1n 170n
  let n = length(v(q))
  * a stalled trial ends early and exits 0, and its last point is no decision
  let tend = time[n-1]
  if tend < 170e-9 * 0.999999
    echo "error: trial $&k stopped at $&tend s of 170 ns"
    quit 1
  end
  let d = 0
  if v(q)[n-1] > v(vdda)[0] / 2
    let d = 1
  end
  if k = 0
    if d = 1
      let ok = 0
    end
  end
  if k = 1
    if d = 0
      let ok = 0
    end
  end
  if k > 1
    if d = 1
      let hi = dv
    else
      let lo = dv
    end
  end
  destroy all
  let k = k + 1
end

* no figure when the decision does not change sign over the range
let off = 1000 * (lo + hi) / 2
if ok = 1
  echo "cmp_offset_mv = $&off"
else
  echo "cmp_offset: no change of decision within +-40 mV"
end
.endc
.end
