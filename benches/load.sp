* load: mean supply current during a load, product netlist, all fuses intact (VDD here, VDDD in post_load.py)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/header.spice
.include ../cells/fuse_array.spice
.include ../cells/col_mux.spice
.include ../cells/ota5t.spice
.include ../cells/clamp.spice
.include ../cells/mirror_core.spice
.include ../cells/margin_sw.spice
.include ../cells/comparator.spice
.include ../cells/fuse_bank.spice
.include ../cells/numbr_analog.spice
.include ../cells/numbr.spice
.include lib/numbr_seq_cosim.spice
.param vdd=1.2
.param vddd=1.2
.param mr=0
* SOURCES
VDD vdds 0 {vdd}
RVDD vdds vdd 1
VPV vddd 0 {vddd}
RPV vddd 0 1meg
VREFS vrefs 0 0.2
RVREF vrefs vref 1k
VCLK clks 0 PULSE(0 {vddd} 48n 200p 200p 51.8n 100n)
RCLK clks clk 50
* READ MODE (mr: 0 normal, 1 margin-low, 2 margin-high)
VMR0 mr0 0 {mr==1 ? vddd : 0}
VMR1 mr1 0 {mr==2 ? vddd : 0}
VPD pds 0 PWL(0 {vddd} 200n {vddd} 201n 0)
RPD pds pd 1k
* SEQUENCER AND PRODUCT NETLIST, EVERY FUSE INTACT
XSEQ clk pd sa_q mr0 mr1 hdr_n en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ col0 col1 col2 col3 sa_clk ready ml mh
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ numbr_seq_dc
XDUT vdd 0 vref hdr_n en sa_clk sa_q ml mh
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ col0 col1 col2 col3
+ numbr
.options method=gear reltol=1e-4
.save i(VDD) v(vdd) v(sa_clk) v(pd) v(ready) v(vddd) v(xdut.xa.vdda) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47) v(q48) v(q49) v(q50) v(q51) v(q52) v(q53) v(q54) v(q55) v(q56) v(q57) v(q58) v(q59) v(q60) v(q61) v(q62) v(q63)
* READY at (69 + n_settle) * 100 ns (released just after the fall at 200 ns), then 200 ns
.param t_stop={(71 + n_settle) * 100n}
.csparam t_stop={t_stop}
.tran 1n {t_stop}
.control
run
* a stalled transient ends early and exits 0: no figure then
let tend = time[length(time) - 1]
if tend lt t_stop * 0.999999
  echo "error: the transient stopped at $&tend s of $&t_stop s"
  quit 1
end
let vdv = v(vddd)[0]
let half = vdv / 2
meas tran trel when v(pd) = half fall=1
meas tran trdy when v(ready) = half rise=1
meas tran iavg avg i(VDD) from=trel to=trdy
meas tran vmin min v(xdut.xa.vdda) from=trel to=trdy
meas tran tstb when v(sa_clk) = half rise=1
* header drop from one cycle before the first strobe, after the turn-on
let tdrop = tstb - 100n
let vdrop = v(vdd) - v(xdut.xa.vdda)
meas tran dmax max vdrop from=$&tdrop to=trdy
let dropmv = dmax * 1000
let idd = -iavg * 1e6
let tload = (trdy - trel) * 1e6
* Q bits read 1
let last = length(time) - 1
let ones = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  if v(q$k)[last] gt half
    let ones = ones + 1
  end
end
echo "idd_vdd_ua = $&idd"
echo "ones = $&ones"
echo "t_load_us = $&tload"
echo "vdda_min_v = $&vmin"
echo "vdda_drop_mv = $&dropmv"
.endc
.end
