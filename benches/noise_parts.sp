* Gurmic noise_parts bench
* ==================================================================================================
* noise_parts.sp  Noise shares of the TIA core's devices
* ==================================================================================================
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
ven en 0 {vdd}
vcal cal 0 0
vd5 d5 0 {vdd}
xbias vdd 0 en ib_s1 ib_s2 ib_s3 ib_cm ib_dac ib_ref ib_lpf gurmic_bias
* core from its schematic subcircuits, whose devices are read by name
xamp vdd 0 en inp inn outp outn cal l1p l1n ib_s1 ib_s2 ib_s3 ib_cm ib_ref vcm vcmfb vcmfb gurmic_tia_amp
xfba inp outn vdd 0 gtrim3 gtrim2 gtrim1 gtrim0 gurmic_tia_fb
xfbb inn outp vdd 0 gtrim3 gtrim2 gtrim1 gtrim0 gurmic_tia_fb
xdac vdd 0 ib_dac d5 0 0 0 0 0 l1p l1n gurmic_dac
* ---- baseband path, the TIA's load as in the top ----------------------------------------------
* RUN, demodulator straight
vrun run 0 {vdd}
vdemb demb 0 0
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
* test port, into inp and out of inn
iac inn inp dc 0 ac 1
* temperature probe for kT
btk tk 0 v=temper
rtk tk 0 1meg

.control
* ---- input-referred noise at 200 kHz -------------------------------------------------------------
op
ac lin 1 200k 200k
let z200k = mag(v(outp) - v(outn))
noise v(outp, outn) iac lin 1 200k 200k 1
setplot noise1
let on200k = onoise_spectrum
let in_fa = on200k/ac1.z200k*1e15
print in_fa
* ---- R_F, expected against simulated -------------------------------------------------------------
* sqrt(4kT/(2 R_F)), with R_F taken as half the transimpedance
let kt4 = 4*1.380649e-23*(273.15 + op1.v(tk))
let rf = ac1.z200k/2
let rf_share_fa = sqrt(kt4/(2*rf))*1e15
print rf_share_fa
* The 24 rhigh instances must match the expected share, which proves that rhigh makes noise.
let rfsq = 0
let rfsq = rfsq + onoise_n.xfba.xrf1.nr1^2
let rfsq = rfsq + onoise_n.xfba.xrf2.nr1^2
let rfsq = rfsq + onoise_n.xfba.xrf3.nr1^2
let rfsq = rfsq + onoise_n.xfba.xrf4.nr1^2
let rfsq = rfsq + onoise_n.xfba.xrf5.nr1^2
let rfsq = rfsq + onoise_n.xfba.xrf6.nr1^2
let rfsq = rfsq + onoise_n.xfba.xrf7.nr1^2
let rfsq = rfsq + onoise_n.xfba.xrf8.nr1^2
let rfsq = rfsq + onoise_n.xfba.xrs0.nr1^2
let rfsq = rfsq + onoise_n.xfba.xrs1.nr1^2
let rfsq = rfsq + onoise_n.xfba.xrs2.nr1^2
let rfsq = rfsq + onoise_n.xfba.xrs3.nr1^2
let rfsq = rfsq + onoise_n.xfbb.xrf1.nr1^2
let rfsq = rfsq + onoise_n.xfbb.xrf2.nr1^2
let rfsq = rfsq + onoise_n.xfbb.xrf3.nr1^2
let rfsq = rfsq + onoise_n.xfbb.xrf4.nr1^2
let rfsq = rfsq + onoise_n.xfbb.xrf5.nr1^2
let rfsq = rfsq + onoise_n.xfbb.xrf6.nr1^2
let rfsq = rfsq + onoise_n.xfbb.xrf7.nr1^2
let rfsq = rfsq + onoise_n.xfbb.xrf8.nr1^2
let rfsq = rfsq + onoise_n.xfbb.xrs0.nr1^2
let rfsq = rfsq + onoise_n.xfbb.xrs1.nr1^2
let rfsq = rfsq + onoise_n.xfbb.xrs2.nr1^2
let rfsq = rfsq + onoise_n.xfbb.xrs3.nr1^2
let rf_sim_fa = sqrt(rfsq)/ac1.z200k*1e15
print rf_sim_fa
* ---- S1 pair and loads, flicker included ---------------------------------------------------------
let s1_fa = sqrt(onoise_n.xamp.xm1a.nsg13_lv_nmos^2 + onoise_n.xamp.xm1b.nsg13_lv_nmos^2)/ac1.z200k*1e15
let s1_load_fa = sqrt(onoise_n.xamp.xr1a.nr1^2 + onoise_n.xamp.xr1b.nr1^2)/ac1.z200k*1e15
print s1_fa
print s1_load_fa
.endc
.end
