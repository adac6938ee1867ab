* ==================================================================================================
* core_run.inc  Running TIA core for the trim and dac benches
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

* cal is held for the first 4 us to bring the inputs to V_CM, as PRE does, then the core runs with
* the code frozen. The offset settles with R_F*(C_in + C_F) ~ 3.5 us, so benches read it from 26
* to 30 us.
.param dcode = 32
.param dbit5 = {floor(dcode/32)}
.param dbit4 = {floor(dcode/16) - 2*floor(dcode/32)}
.param dbit3 = {floor(dcode/8) - 2*floor(dcode/16)}
.param dbit2 = {floor(dcode/4) - 2*floor(dcode/8)}
.param dbit1 = {floor(dcode/2) - 2*floor(dcode/4)}
.param dbit0 = {dcode - 2*floor(dcode/2)}

* ---- fixture -------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 10n {vdd})
vcal cal 0 pwl(0 {vdd} 4u {vdd} 4.002u 0)
vd5 d5 0 {vdd*dbit5}
vd4 d4 0 {vdd*dbit4}
vd3 d3 0 {vdd*dbit3}
vd2 d2 0 {vdd*dbit2}
vd1 d1 0 {vdd*dbit1}
vd0 d0 0 {vdd*dbit0}
vexp excp 0 0
vexn excn 0 {vdd}

* ---- running core, latch in reset, bridge at rest ------------------------------------------------
xbias vdd 0 en ib_s1 ib_s2 ib_s3 ib_cm ib_dac ib_ref ib_lpf gurmic_bias
xtia vdd 0 en inp inn outp outn outp outn cal gtrim3 gtrim2 gtrim1 gtrim0 l1p l1n ib_s1 ib_s2 ib_s3 ib_cm
+ ib_ref vcm vcmfb vcmfb gurmic_tia
xdac vdd 0 ib_dac d5 d4 d3 d2 d1 d0 l1p l1n gurmic_dac
xlatch vdd 0 outp outn 0 vdd q qb gurmic_latch
* top-level wire loads
xwires 0 en inp inn outp outn gtrim3 gtrim2 gtrim1 gtrim0 q vdd bbp bbn ib_s1 ib_s2 ib_s3 ib_cm
+ ib_dac ib_ref ib_lpf cal l1p l1n vcm vcmfb d5 d4 d3 d2 d1 d0 0 run demb dmp dmn run
+ gurmic_afe_wires
xbr excp excn inp inn 0 gurmic_bridge delta=0
* ---- baseband path, the TIA's load as in the top ----------------------------------------------
* run is the complement of cal, as the logic drives it
brun run 0 v = {vdd} - v(cal)
bdemb demb 0 v = v(cal)
xdemod vdd 0 run demb outp outn dmp dmn gurmic_demod
xlpf vdd 0 run ib_lpf vcm gtrim3 gtrim2 gtrim1 gtrim0 dmp dmn bbp bbn gurmic_lpf
xadc bbp bbn 0 gurmic_adc
