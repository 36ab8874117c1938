* threshold: read threshold of the read path, by bisection on one fuse
*
* numbr_analog with bench-driven controls (bench sources through 1 kohm, 200 ps edges), at
* the sequencer's timing with the shortest clock low phase (48 ns): the bias is settled
* (the operating point, EN high, HDR_N low, every column off), then
*   t = 10 ns   falling edge: row 0 and column 0 on: the bit before (site 0, RPREV)
*   t = 58 ns   rising edge: strobe (SA_CLK high for 52 ns)
*   t = 110 ns  falling edge: column 0 off, column 1 on: the fuse under test (site 1, RFUT)
*   t = 158 ns  strobe
*   t = 210 ns  falling edge: the sequencer would capture SA_Q here (read at 209 ns).
* The bit before is 500 ohm (intact) in one pass and 1 Gohm (open) in the other, since each
* leaves the read bit line and the sense node in a different state at the gap.
* A static pass (column 1 on in DC, no strobe) first finds where V(SN) = V(PG); each strobed
* pass then bisects RFUT in +-15 % around that fuse value until the bracket is under 0.5 %.
* Every iteration's fuse value, decision and V(RBL), V(FS1) at the strobe go to
* thr_iter.txt, after the static line. The post script
* (benches/post_threshold.py) turns them into figures: rth_ohm = fuse + select + mux at the
* flip, once for each pass; rth_static_ohm; strobe_shift_pct = |strobed - static| / static.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/header.spice
.include ../cells/fuse_array.spice
.include ../cells/col_mux.spice
.include ../cells/ota5t.spice
.include ../cells/clamp.spice
.include ../cells/mirror_core.spice
.include ../cells/comparator.spice
.include ../cells/numbr_analog.spice
.param vdd=1.2
.param vddd=1.2
.include threshold_path.inc
.control
* loop state lives in 'set' variables, which outlive the plots of each run
op
let vdv = v(pv)
set vdd_s = "$&vdv"
set vth = "$&vdv"
echo "vdd $vdd_s" > thr_iter.txt

* STATIC THRESHOLD
* row 0 and column 1 on in DC, no strobe, fuse swept to V(SN) = V(PG)
alter @vcl1[pulse] = [ $vdd_s $vdd_s 0 200p 200p 1 2 ]
alter @vwl0[pulse] = [ $vdd_s $vdd_s 0 200p 200p 1 2 ]
alter @vsa[pulse] = [ 0 0 0 200p 200p 1 2 ]
dc rfut 1000 4000 5
let dsp = v(xdut.sn) - v(xdut.pg)
meas dc rx when dsp = 0 cross=1
meas dc vrbls find v(xdut.rbl) when dsp = 0 cross=1
meas dc vfss find v(fs1) when dsp = 0 cross=1
echo "static $&rx 1 $&vrbls $&vfss" >> thr_iter.txt
set rx_s = "$&rx"

* STROBED THRESHOLD
alter @vcl1[pulse] = [ 0 $vdd_s 110n 200p 200p 100n 1 ]
alter @vwl0[pulse] = [ 0 $vdd_s 10n 200p 200p 200n 1 ]
alter @vsa[pulse] = [ 0 $vdd_s 58n 200p 200p 52n 100n ]
foreach rpv 500 1e9
  alter rprev = $rpv
  set pass = open
  if $rpv lt 1000
    set pass = intact
  end
  * +-15 % around the static fuse value, down to a 0.5 % bracket (six steps)
  let lo_v = $rx_s / 1.15
  let hi_v = $rx_s * 1.15
  set lo = "$&lo_v"
  set hi = "$&hi_v"
  set n = 0
  while (($hi - $lo) / $lo gt 0.005) & ($n lt 10)
    let mid = sqrt($lo * $hi)
    set mid_s = "$&mid"
    alter rfut = $mid_s
    tran 1n 210n
    meas tran qd find v(sa_q) at=209n
    meas tran vrbl find v(xdut.rbl) at=158n
    meas tran vfs find v(fs1) at=158n
    if qd gt ($vth / 2)
      set hi = $mid_s
      echo "$pass $mid_s 1 $&vrbl $&vfs" >> thr_iter.txt
    else
      set lo = $mid_s
      echo "$pass $mid_s 0 $&vrbl $&vfs" >> thr_iter.txt
    end
    let nn = $n + 1
    set n = "$&nn"
  end
end
.endc
.end
