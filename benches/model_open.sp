Gurmic model parameters: open-loop gain, feedback network, input capacitance, trim step
* ------------------------------------------------------------------------------------------------
* model_open.sp  Block simulations that give model/gurmic_model.sv its parameters
* ------------------------------------------------------------------------------------------------
.include ../cells/gurmic_bias.sp
.include ../cells/gurmic_tia.sp
.include ../cells/gurmic_dac.sp
.include ../cells/gurmic_latch.sp
.include ../cells/gurmic_demod.sp
.include ../cells/gurmic_lpf.sp
.include ../cells/gurmic_afe_wires.sp
.include bridge.inc
.include gain_trim.inc

* ---- running core, as in the ac bench ----
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcal cal 0 0
vd5 d5 0 {vdd}
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
xbias vdd 0 en ib_s1 ib_s2 ib_s3 ib_cm ib_dac ib_ref ib_lpf gurmic_bias
xtia vdd 0 en inp inn outp outn fbp fbn cal gtrim3 gtrim2 gtrim1 gtrim0 l1p l1n ib_s1 ib_s2 ib_s3 ib_cm
+ ib_ref vcm vcmfb vcmfb gurmic_tia
xdac vdd 0 ib_dac d5 d4 d3 d2 d1 d0 l1p l1n gurmic_dac
* ---- baseband path, the TIA's load as in the top ----------------------------------------------
* RUN, demodulator straight
vrun run 0 {vdd}
vdemb demb 0 0
xdemod vdd 0 run demb outp outn dmp dmn gurmic_demod
xlpf vdd 0 run ib_lpf vcm gtrim3 gtrim2 gtrim1 gtrim0 dmp dmn bbp bbn gurmic_lpf
xadc bbp bbn 0 gurmic_adc
* latch with rst_n low: its set-reset pair is bistable, and an operating point can leave it half on;
* rst_n = 0 holds q = 0 and leaves the input pair's load as it is
xlatch vdd 0 outp outn 0 0 lq lqb gurmic_latch
* top-level wire loads
xwires 0 en inp inn outp outn gtrim3 gtrim2 gtrim1 gtrim0 lq 0 bbp bbn ib_s1 ib_s2 ib_s3 ib_cm
+ ib_dac ib_ref ib_lpf cal l1p l1n vcm vcmfb d5 d4 d3 d2 d1 d0 0 run demb dmp dmn run
+ gurmic_afe_wires
vexp excp 0 0
vexn excn 0 {vdd}
xbr excp excn inp inn 0 gurmic_bridge delta=0

* ---- loop break at the core's feedback ports ----
* 1 GH closes the loop at DC, so every operating point is the running one; 1 F carries the AC drive.
* Run 1 drives fbp/fbn, so the amplifier's gain is (outp - outn) / (inp - inn). Run 2 holds fbp/fbn
* at AC ground and drives a current into inn and out of inp: the current into fbp is the series
* R_F || C_F alone, and the current into inn less that is the input's own admittance.
lbp fbp outp 1e9
lbn fbn outn 1e9
cbp fbp dp 1
cbn fbn dn 1
vdp dp 0 dc 0 ac 0.5
vdn dn 0 dc 0 ac -0.5
isp 0 inp dc 0 ac 0
isn 0 inn dc 0 ac 0

* nodesets of the running state, for the calibration-state operating point (as in the loop bench)
.nodeset v(xbias.pb)={vdd-0.55} v(xbias.nb)=0.25 v(xbias.na)=0.25 v(xbias.nc)=0.59 v(xbias.n2)=0.33
.nodeset v(xbias.ns)=0.05 v(xbias.sr)=0.075 v(xbias.y)={vdd-0.05} v(xbias.xm)={vdd} v(xbias.x)=0
.nodeset v(xbias.enb)=0 v(xbias.s1)=0 v(xbias.s2)=0 v(xbias.xs)=0
.nodeset v(ib_s1)=0.33 v(ib_s2)=0.33 v(ib_s3)=0.33 v(ib_cm)=0.33 v(ib_ref)=0.33 v(ib_dac)=0.8
.nodeset v(l1p)={vdd-0.245} v(l1n)={vdd-0.245}

.control
set wr_singlescale
set wr_vecnames

* ---- run 1: open-loop gain ----
op
let x = v(vdd)
set vv = $&x
ac dec 50 1k 1g
let a = (v(outp) - v(outn))/(v(inp) - v(inn))
let a_re = real(a)
let a_im = imag(a)
wrdata model_gain.txt a_re a_im

* ---- run 2: feedback network and input admittance at 200 kHz ----
alter vdp acmag=0
alter vdn acmag=0
alter isp acmag=-0.5
alter isn acmag=0.5
ac lin 1 200k 200k
let yf = vdp#branch/v(inn)
let yin = 0.5/v(inn) - yf
let rf_ohm = 1/real(yf)
let cf_farad = imag(yf)/(2*pi*200e3)
let cin_farad = imag(yin)/(2*pi*200e3)
print rf_ohm cf_farad cin_farad

* ---- trim step: output offset at codes 31 and 33, running and calibration states ----
* Each operating point opens a plot of its own, so results are carried in variables.
alter vd5 dc=0
alter vd4 dc=$vv
alter vd3 dc=$vv
alter vd2 dc=$vv
alter vd1 dc=$vv
alter vd0 dc=$vv
op
let x = v(outp) - v(outn)
set s_v31 = $&x
alter vd5 dc=$vv
alter vd4 dc=0
alter vd3 dc=0
alter vd2 dc=0
alter vd1 dc=0
op
let x = v(outp) - v(outn)
set s_v33 = $&x
alter vcal dc=$vv
op
let x = v(outp) - v(outn)
set s_v33_cal = $&x
alter vd5 dc=0
alter vd4 dc=$vv
alter vd3 dc=$vv
alter vd2 dc=$vv
alter vd1 dc=$vv
alter vd0 dc=$vv
op
let x = v(outp) - v(outn)
set s_v31_cal = $&x
let lsb_run_v = ($s_v31 - $s_v33)/2
let cal_gain = ($s_v31_cal - $s_v33_cal)/($s_v31 - $s_v33)
print lsb_run_v cal_gain
.endc
.end
