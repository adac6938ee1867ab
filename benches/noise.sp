* Gurmic noise bench
* ==================================================================================================
* noise.sp  Input-referred noise current of the TIA core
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
xtia vdd 0 en inp inn outp outn outp outn cal gtrim3 gtrim2 gtrim1 gtrim0 l1p l1n ib_s1 ib_s2 ib_s3 ib_cm
+ ib_ref vcm vcmfb vcmfb gurmic_tia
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
let in_ng_fa = inoise_spectrum*1e15
print in_fa
print in_ng_fa
* ---- thermal share of the two R_F ----------------------------------------------------------------
* sqrt(4kT/(2 R_F)), with R_F taken as half the transimpedance
let kt4 = 4*1.380649e-23*(273.15 + op1.v(tk))
let rf = ac1.z200k/2
let rf_share_fa = sqrt(kt4/(2*rf))*1e15
print rf_share_fa
let rest_fa = sqrt(in_fa^2 - rf_share_fa^2)
print rest_fa
* ---- datasheet curve -----------------------------------------------------------------------------
noise v(outp, outn) iac dec 20 1k 10meg
setplot noise2
set wr_singlescale
set wr_vecnames
wrdata noise_in.txt inoise_spectrum
.endc
.end
