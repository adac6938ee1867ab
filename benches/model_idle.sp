Gurmic model idle currents: power-down, calibration and run, from power-up
* ------------------------------------------------------------------------------------------------
* model_idle.sp  Supply current of each state for model/gurmic_model.sv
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

* ---- wake-up sequence ----
* Power-down from 0 to 20 us with every node starting at zero, en at 20 us with cal high (PRE),
* cal low at 30 us (RUN). rst_n follows en by 0.5 us, as the always-on reset does once vddl is up,
* so the latch's set-reset pair is cleared before it is released.
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 20u 0 20.002u {vdd})
vrst rst_n 0 pwl(0 0 20.5u 0 20.502u {vdd})
vcal cal 0 pwl(0 0 20u 0 20.002u {vdd} 30u {vdd} 30.002u 0)
vd5 d5 0 {vdd}

* ---- channel without its logic, loop closed, latch clock stopped ----
xbias vdd 0 en ib_s1 ib_s2 ib_s3 ib_cm ib_dac ib_ref ib_lpf gurmic_bias
xtia vdd 0 en inp inn outp outn outp outn cal gtrim3 gtrim2 gtrim1 gtrim0 l1p l1n ib_s1 ib_s2 ib_s3 ib_cm
+ ib_ref vcm vcmfb vcmfb gurmic_tia
xdac vdd 0 ib_dac d5 0 0 0 0 0 l1p l1n gurmic_dac
* ---- baseband path, the TIA's load as in the top ----------------------------------------------
* RUN from 30 us, when cal falls
vrun run 0 pwl(0 0 30u 0 30.002u {vdd})
bdemb demb 0 v = {vdd} - v(run)
xdemod vdd 0 run demb outp outn dmp dmn gurmic_demod
xlpf vdd 0 run ib_lpf vcm gtrim3 gtrim2 gtrim1 gtrim0 dmp dmn bbp bbn gurmic_lpf
xadc bbp bbn 0 gurmic_adc
xlatch vdd 0 outp outn 0 rst_n lq lqb gurmic_latch
xwires 0 en inp inn outp outn gtrim3 gtrim2 gtrim1 gtrim0 lq rst_n bbp bbn ib_s1 ib_s2 ib_s3 ib_cm
+ ib_dac ib_ref ib_lpf cal l1p l1n vcm vcmfb d5 0 0 0 0 0 0 run demb dmp dmn run gurmic_afe_wires
vexp excp 0 0
vexn excn 0 {vdd}
xbr excp excn inp inn 0 gurmic_bridge delta=0

.control
save vdd#branch
tran 20n 40u 0 50n uic

* ---- mean current over the last part of each state ----
meas tran pd_avg avg vdd#branch from=15u to=20u
meas tran cal_avg avg vdd#branch from=28u to=30u
meas tran run_avg avg vdd#branch from=38u to=40u
let i_pd = -pd_avg
let i_cal = -cal_avg
let i_run = -run_avg
print i_pd
print i_cal
print i_run
.endc
.end
