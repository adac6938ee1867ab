* Gurmic ac bench
* ==================================================================================================
* ac.sp  Transimpedance and bandwidth of the TIA core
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
* loads: next stage and latch in reset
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
* bridge at rest
vexp excp 0 0
vexn excn 0 {vdd}
xbr excp excn inp inn 0 gurmic_bridge delta=0
* stimulus, 1 A into inp and out of inn
iac inn inp dc 0 ac 1

.control
* ---- trimmed, code of the corner -----------------------------------------------------------------
op
ac dec 50 1k 100meg
let z = mag(v(outp) - v(outn))
* datasheet curve
set wr_singlescale
set wr_vecnames
wrdata ac_tz.txt z
* transimpedance at 200 kHz, -3 dB against 10 kHz
meas ac z10k find z at=10k
meas ac z200k find z at=200k
let zn = z/z10k
meas ac f3db when zn=0.70711 fall=last
let tz_mohm = z200k/1e6
let bw_mhz = f3db/1e6
let gain_trim_code = (8*op1.v(gtrim3) + 4*op1.v(gtrim2) + 2*op1.v(gtrim1) + op1.v(gtrim0))/op1.v(vdd)
print gain_trim_code
print tz_mohm
print bw_mhz
* ---- untrimmed, code 7 ---------------------------------------------------------------------------
let vv = op1.v(vdd)
alter vgtrim3 dc=0
alter vgtrim2 dc=$&vv
alter vgtrim1 dc=$&vv
alter vgtrim0 dc=$&vv
op
ac lin 1 200k 200k
let tz_untrimmed_mohm = mag(v(outp) - v(outn))/1e6
print tz_untrimmed_mohm
.endc
.end
