* Gurmic noise bench: input-referred differential current noise of the TIA core (.noise estimate)
* Same fixture as the ac bench: real bias, trim DAC (code 32) and latch (clock low), the bridge
* (delta = 0, excp held at 0, excn at vdd through 2 kOhm), the next stage, the corner's gain-trim code.
* in_fa = output noise of V(outp, outn) at 200 kHz over the transimpedance at 200 kHz, in fA/rtHz.
* Also printed: ngspice's own input-referred figure (same quantity, from inoise_spectrum), and the
* expected thermal share of the two R_F (rf_share_fa, from kT and R_F) and the rest. The share that
* each device makes is read by device name in noise_parts.sp, on the schematic.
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
xload outp outn 0 gurmic_load
xlatch vdd 0 outp outn 0 vdd lq lqb gurmic_latch
vexp excp 0 0
vexn excn 0 {vdd}
xbr excp excn inp inn 0 gurmic_bridge delta=0
* test port: the AC current into inp and out of inn (transimpedance, and .noise input)
iac inn inp dc 0 ac 1
* probe of the simulation temperature (for the kT of the R_F share below)
btk tk 0 v=temper
rtk tk 0 1meg

.control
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
* thermal noise of the two R_F (each ~1 MOhm at mid code) as a differential input current:
* sqrt(4kT/(2 R_F)); R_F from the DC transimpedance/2 at this corner and temperature
let kt4 = 4*1.380649e-23*(273.15 + op1.v(tk))
let rf = ac1.z200k/2
let rf_share_fa = sqrt(kt4/(2*rf))*1e15
print rf_share_fa
let rest_fa = sqrt(in_fa^2 - rf_share_fa^2)
print rest_fa
* datasheet curve
noise v(outp, outn) iac dec 20 1k 10meg
setplot noise2
set wr_singlescale
set wr_vecnames
wrdata noise_in.txt inoise_spectrum
.endc
.end
