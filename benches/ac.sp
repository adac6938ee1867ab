* Gurmic ac bench: differential transimpedance and bandwidth of the TIA core
* The real bias, trim DAC (code 32) and latch (clock low) beside the core, the bridge (delta = 0, excp held at 0, excn at
* vdd through its 2 kOhm), the next stage (0.5 pF) and the latch's input pair as loads, the gain-trim
* code of the corner from gain_trim.inc. Test stimulus: an AC current into inp and out of inn.
* Figures: tz_mohm = |V(outp) - V(outn)| / I at 200 kHz; bw_mhz = -3 dB frequency relative to the
* 10 kHz value; tz_untrimmed_mohm = the same transimpedance with the code forced to 7.
.include ../cells/gurmic_bias.sp
.include ../cells/gurmic_tia.sp
.include ../cells/gurmic_dac.sp
.include ../cells/gurmic_latch.sp
.include bridge.inc
.include gain_trim.inc

vdd vdd 0 {vdd}
ven en 0 {vdd}
vcal cal 0 0
vd5 d5 0 {vdd}
xbias vdd 0 en ib_s1 ib_s2 ib_s3 ib_cm ib_dac ib_ref gurmic_bias
xtia vdd 0 en inp inn outp outn outp outn cal gtrim3 gtrim2 gtrim1 gtrim0 l1p l1n ib_s1 ib_s2 ib_s3 ib_cm
+ ib_ref vcm vcmfb vcmfb gurmic_tia
xdac vdd 0 ib_dac d5 0 0 0 0 0 l1p l1n gurmic_dac
* loads: the next stage (0.5 pF a side) and the real latch, its clock held low (reset phase)
xload outp outn 0 gurmic_load
xlatch vdd 0 outp outn 0 vdd lq lqb gurmic_latch
* the bridge, excitation held still
vexp excp 0 0
vexn excn 0 {vdd}
xbr excp excn inp inn 0 gurmic_bridge delta=0
* test stimulus: 1 A AC into inp, out of inn
iac inn inp dc 0 ac 1

.control
op
ac dec 50 1k 100meg
let z = mag(v(outp) - v(outn))
* datasheet curve
set wr_singlescale
set wr_vecnames
wrdata ac_tz.txt z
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
* untrimmed: code 7 (g3 = 0, g2 = g1 = g0 = 1)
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
