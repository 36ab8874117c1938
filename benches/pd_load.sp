* pd_load: power-down during a load, PD raised in a column gap or at a strobe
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
.include ../cells/numbr_analog.spice
.param vdd=1.2
.param vddd=1.2
.param mr=0

* FUSES
* Every site blown at 1 Gohm: no intact fuse holds a site node, so each kick of a word line
* or bit line stays on the site until its keeper returns.
RFUSE0 fs0 0 1e9
RFUSE1 fs1 0 1e9
RFUSE2 fs2 0 1e9
RFUSE3 fs3 0 1e9
RFUSE4 fs4 0 1e9
RFUSE5 fs5 0 1e9
RFUSE6 fs6 0 1e9
RFUSE7 fs7 0 1e9
RFUSE8 fs8 0 1e9
RFUSE9 fs9 0 1e9
RFUSE10 fs10 0 1e9
RFUSE11 fs11 0 1e9
RFUSE12 fs12 0 1e9
RFUSE13 fs13 0 1e9
RFUSE14 fs14 0 1e9
RFUSE15 fs15 0 1e9
RFUSE16 fs16 0 1e9
RFUSE17 fs17 0 1e9
RFUSE18 fs18 0 1e9
RFUSE19 fs19 0 1e9
RFUSE20 fs20 0 1e9
RFUSE21 fs21 0 1e9
RFUSE22 fs22 0 1e9
RFUSE23 fs23 0 1e9
RFUSE24 fs24 0 1e9
RFUSE25 fs25 0 1e9
RFUSE26 fs26 0 1e9
RFUSE27 fs27 0 1e9
RFUSE28 fs28 0 1e9
RFUSE29 fs29 0 1e9
RFUSE30 fs30 0 1e9
RFUSE31 fs31 0 1e9
RFUSE32 fs32 0 1e9
RFUSE33 fs33 0 1e9
RFUSE34 fs34 0 1e9
RFUSE35 fs35 0 1e9
RFUSE36 fs36 0 1e9
RFUSE37 fs37 0 1e9
RFUSE38 fs38 0 1e9
RFUSE39 fs39 0 1e9
RFUSE40 fs40 0 1e9
RFUSE41 fs41 0 1e9
RFUSE42 fs42 0 1e9
RFUSE43 fs43 0 1e9
RFUSE44 fs44 0 1e9
RFUSE45 fs45 0 1e9
RFUSE46 fs46 0 1e9
RFUSE47 fs47 0 1e9
RFUSE48 fs48 0 1e9
RFUSE49 fs49 0 1e9
RFUSE50 fs50 0 1e9
RFUSE51 fs51 0 1e9
RFUSE52 fs52 0 1e9
RFUSE53 fs53 0 1e9
RFUSE54 fs54 0 1e9
RFUSE55 fs55 0 1e9
RFUSE56 fs56 0 1e9
RFUSE57 fs57 0 1e9
RFUSE58 fs58 0 1e9
RFUSE59 fs59 0 1e9
RFUSE60 fs60 0 1e9
RFUSE61 fs61 0 1e9
RFUSE62 fs62 0 1e9
RFUSE63 fs63 0 1e9
.include read_body.inc

* PD TIMING
* With n_settle = 5 address 0 comes on the edge at 1.0 us: t_pd = 1.403u is 3 ns into the gap
* where word line 0 falls and word line 1 rises, and 1.348u is the strobe of bit 3. Signoff
* runs both; each moves by 100 ns a cycle of n_settle.
.param t_pd=1.403u
VPD pds 0 PWL(0 {vddd} 200n {vddd} 201n 0 {t_pd} 0 {t_pd+1n} {vddd})
RPD pds pd 1k
* 500 ns after PD, with READY checked low to the end
.param t_stop={t_pd+500n}
.csparam t_stop={t_stop}
.tran 1n {t_stop}
.end
