* Gurmic loop bench
* ==================================================================================================
* loop.sp  Differential, CMFB and calibration loop gains
* ==================================================================================================
* Middlebrook's double injection is exact for a single loop whatever the impedances at the break.
* The breaks sit at port pairs that the analog top joins, so the loops measured are those of the
* drawn and extracted core.
.include ../cells/gurmic_bias.sp
.include ../cells/gurmic_tia.sp
.include ../cells/gurmic_dac.sp
.include ../cells/gurmic_latch.sp
.include ../cells/gurmic_demod.sp
.include ../cells/gurmic_lpf.sp
.include ../cells/gurmic_afe_wires.sp
.include bridge.inc
.include gain_trim.inc

* ---- fixture -------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
ven en 0 dc {vdd} pwl(0 0 10n 0 11n {vdd})
vcal cal 0 0
vd5 d5 0 {vdd}
xbias vdd 0 en ib_s1 ib_s2 ib_s3 ib_cm ib_dac ib_ref ib_lpf gurmic_bias
xtia vdd 0 en inp inn outp outn fp fn cal gtrim3 gtrim2 gtrim1 gtrim0 l1p l1n ib_s1 ib_s2 ib_s3 ib_cm
+ ib_ref vcm vcmfb vgl gurmic_tia
xdac vdd 0 ib_dac d5 0 0 0 0 0 l1p l1n gurmic_dac
* differential break, at the R_F output ends
vta fn outn dc 0 ac 0.5
vtb fp outp dc 0 ac -0.5
ita 0 outn dc 0 ac 0
itb 0 outp dc 0 ac 0
* CMFB break, between the S3 load gates and the CMFB diode
vtc vgl vcmfb dc 0 ac 0
itc 0 vcmfb dc 0 ac 0
* ---- baseband path, the TIA's load as in the top ----------------------------------------------
* run is the complement of cal, as the logic drives it; the filter rests while cal = 1
brun run 0 v = {vdd} - v(cal)
bdemb demb 0 v = v(cal)
xdemod vdd 0 run demb outp outn dmp dmn gurmic_demod
xlpf vdd 0 run ib_lpf vcm gtrim3 gtrim2 gtrim1 gtrim0 dmp dmn bbp bbn gurmic_lpf
xadc bbp bbn 0 gurmic_adc
xlatch vdd 0 outp outn 0 vdd lq lqb gurmic_latch
* top-level wire loads
xwires 0 en inp inn outp outn gtrim3 gtrim2 gtrim1 gtrim0 lq vdd bbp bbn ib_s1 ib_s2 ib_s3 ib_cm
+ ib_dac ib_ref ib_lpf cal l1p l1n vcm vcmfb d5 0 0 0 0 0 0 run demb dmp dmn run gurmic_afe_wires
vexp excp 0 0
vexn excn 0 {vdd}
xbr excp excn inp inn 0 gurmic_bridge delta=0

* ---- nodesets ------------------------------------------------------------------------------------
* Without these the calibration-state operating point is reached only through ngspice's transient
* fallback at slow, because gmin and source stepping fail from zero. The last analysis below
* checks that operating point against a transient from power-up.
.nodeset v(xbias.pb)={vdd-0.55} v(xbias.nb)=0.25 v(xbias.na)=0.25 v(xbias.nc)=0.59 v(xbias.n2)=0.33
.nodeset v(xbias.ns)=0.05 v(xbias.sr)=0.075 v(xbias.y)={vdd-0.05} v(xbias.xm)={vdd} v(xbias.x)=0
.nodeset v(xbias.enb)=0 v(xbias.s1)=0 v(xbias.s2)=0 v(xbias.xs)=0
.nodeset v(ib_s1)=0.33 v(ib_s2)=0.33 v(ib_s3)=0.33 v(ib_cm)=0.33 v(ib_ref)=0.33 v(ib_dac)=0.8
.nodeset v(l1p)={vdd-0.245} v(l1n)={vdd-0.245}

.control
* ---- differential loop, running state ------------------------------------------------------------
* T = (Tv*Ti - 1)/(Tv + Ti + 2) from a voltage and a current injection
op
ac dec 50 1k 1g
let tv = -(v(outp) - v(outn))/(v(fp) - v(fn))
alter vta acmag=0
alter vtb acmag=0
alter ita acmag=0.5
alter itb acmag=-0.5
ac dec 50 1k 1g
let ifb = -(vta#branch - vtb#branch)
let ti = (1 - ifb)/ifb
let tv = ac1.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
* datasheet curve
set wr_singlescale
set wr_vecnames
wrdata loop_dm.txt tm tp
meas ac fc_dm when tm=1 fall=last
meas ac ph_dm find tp when tm=1 fall=last
meas ac t_dm_dc find tm at=1k
let pm_dm_deg = 180 + ph_dm
let fc_dm_mhz = fc_dm/1e6
print pm_dm_deg
print fc_dm_mhz
* ---- CMFB loop -----------------------------------------------------------------------------------
alter ita acmag=0
alter itb acmag=0
alter vtc acmag=1
ac dec 50 1k 1g
let tvc = -v(vcmfb)/v(vgl)
alter vtc acmag=0
alter itc acmag=1
ac dec 50 1k 1g
let tic = (1 + vtc#branch)/(-vtc#branch)
let tvc = ac3.tvc
let tc = (tvc*tic - 1)/(tvc + tic + 2)
let tcm = mag(tc)
let tcp = 180/pi*cph(tc)
meas ac fc_cm when tcm=1 fall=last
meas ac ph_cm find tcp when tcm=1 fall=last
meas ac t_cm_dc find tcm at=1k
let pm_cm_deg = 180 + ph_cm
let fc_cm_mhz = fc_cm/1e6
print pm_cm_deg
print fc_cm_mhz
* ---- differential loop with cal = 1 --------------------------------------------------------------
alter itc acmag=0
let vv = op1.v(vdd)
alter vcal dc=$&vv
op
* operating point of each checked node
let x = v(outp)
set opv_outp = $&x
let x = v(outn)
set opv_outn = $&x
let x = v(inp)
set opv_inp = $&x
let x = v(inn)
set opv_inn = $&x
let x = v(vcm)
set opv_vcm = $&x
let x = v(vcmfb)
set opv_vcmfb = $&x
let x = v(l1p)
set opv_l1p = $&x
let x = v(l1n)
set opv_l1n = $&x
alter vta acmag=0.5
alter vtb acmag=-0.5
ac dec 50 1k 1g
let tvk = -(v(outp) - v(outn))/(v(fp) - v(fn))
alter vta acmag=0
alter vtb acmag=0
alter ita acmag=0.5
alter itb acmag=-0.5
ac dec 50 1k 1g
let ifbk = -(vta#branch - vtb#branch)
let tik = (1 - ifbk)/ifbk
let tvk = ac5.tvk
let tk = (tvk*tik - 1)/(tvk + tik + 2)
let tkm = mag(tk)
let tkp = 180/pi*cph(tk)
meas ac fc_cal when tkm=1 fall=last
meas ac ph_cal find tkp when tkm=1 fall=last
meas ac t_cal_dc find tkm at=1k
let pm_cal_deg = 180 + ph_cal
let fc_cal_mhz = fc_cal/1e6
print pm_cal_deg
print fc_cal_mhz
* ---- calibration-state op against a 30 us transient from power-up --------------------------------
tran 20n 30u 0 50n uic
* largest difference over the nodes
let cal_op_err_mv = 0
meas tran fin_outp avg v(outp) from=29u to=30u
let d = abs(fin_outp - $opv_outp)*1000
let cal_op_err_mv = d*(d gt cal_op_err_mv) + cal_op_err_mv*(d le cal_op_err_mv)
meas tran fin_outn avg v(outn) from=29u to=30u
let d = abs(fin_outn - $opv_outn)*1000
let cal_op_err_mv = d*(d gt cal_op_err_mv) + cal_op_err_mv*(d le cal_op_err_mv)
meas tran fin_inp avg v(inp) from=29u to=30u
let d = abs(fin_inp - $opv_inp)*1000
let cal_op_err_mv = d*(d gt cal_op_err_mv) + cal_op_err_mv*(d le cal_op_err_mv)
meas tran fin_inn avg v(inn) from=29u to=30u
let d = abs(fin_inn - $opv_inn)*1000
let cal_op_err_mv = d*(d gt cal_op_err_mv) + cal_op_err_mv*(d le cal_op_err_mv)
meas tran fin_vcm avg v(vcm) from=29u to=30u
let d = abs(fin_vcm - $opv_vcm)*1000
let cal_op_err_mv = d*(d gt cal_op_err_mv) + cal_op_err_mv*(d le cal_op_err_mv)
meas tran fin_vcmfb avg v(vcmfb) from=29u to=30u
let d = abs(fin_vcmfb - $opv_vcmfb)*1000
let cal_op_err_mv = d*(d gt cal_op_err_mv) + cal_op_err_mv*(d le cal_op_err_mv)
meas tran fin_l1p avg v(l1p) from=29u to=30u
let d = abs(fin_l1p - $opv_l1p)*1000
let cal_op_err_mv = d*(d gt cal_op_err_mv) + cal_op_err_mv*(d le cal_op_err_mv)
meas tran fin_l1n avg v(l1n) from=29u to=30u
let d = abs(fin_l1n - $opv_l1n)*1000
let cal_op_err_mv = d*(d gt cal_op_err_mv) + cal_op_err_mv*(d le cal_op_err_mv)
print cal_op_err_mv
.endc
.end
