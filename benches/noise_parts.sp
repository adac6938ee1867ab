* Gurmic noise_parts bench: the noise shares of the TIA core's devices (.noise estimate, schematic)
* Same fixture as the ac bench: real bias, trim DAC (code 32) and latch (clock low), the bridge
* (delta = 0, excp held at 0, excn at vdd through 2 kOhm), the next stage, the corner's gain-trim code.
* in_fa = output noise of V(outp, outn) at 200 kHz over the transimpedance at 200 kHz, in fA/rtHz.
* The core is built from its schematic subcircuits (amplifier and two feedback networks), whose
* devices are read by name, so every figure here is the schematic's. Printed: the expected thermal
* share of the two R_F (rf_share_fa, from kT and R_F) against the simulated share of their 24 rhigh
* instances (rf_sim_fa), equal when rhigh makes its noise; the S1 pair and the S1 loads.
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
xamp vdd 0 en inp inn outp outn cal l1p l1n ib_s1 ib_s2 ib_s3 ib_cm ib_ref vcm vcmfb vcmfb gurmic_tia_amp
xfba inp outn vdd 0 gtrim3 gtrim2 gtrim1 gtrim0 gurmic_tia_fb
xfbb inn outp vdd 0 gtrim3 gtrim2 gtrim1 gtrim0 gurmic_tia_fb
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
print in_fa
* thermal noise of the two R_F (each ~1 MOhm at mid code) as a differential input current:
* sqrt(4kT/(2 R_F)); R_F from the DC transimpedance/2 at this corner and temperature
let kt4 = 4*1.380649e-23*(273.15 + op1.v(tk))
let rf = ac1.z200k/2
let rf_share_fa = sqrt(kt4/(2*rf))*1e15
print rf_share_fa
* the simulated share of the 24 R_F instances (rhigh must make noise in .noise)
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
* S1 pair (each device's total, flicker included) and S1 loads, simulated
let s1_fa = sqrt(onoise_n.xamp.xm1a.nsg13_lv_nmos^2 + onoise_n.xamp.xm1b.nsg13_lv_nmos^2)/ac1.z200k*1e15
let s1_load_fa = sqrt(onoise_n.xamp.xr1a.nr1^2 + onoise_n.xamp.xr1b.nr1^2)/ac1.z200k*1e15
print s1_fa
print s1_load_fa
.endc
.end
