* Gurmic bbnoise bench
* ==================================================================================================
* bbnoise.sp  Baseband noise estimate, referred to the bridge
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
* RUN with the demodulator held straight: .noise is a small-signal analysis, so the chopping is
* done by bbnoise_post.py, which folds the TIA's output noise at the carrier's odd harmonics.
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcal cal 0 0
vrun run 0 {vdd}
vd5 d5 0 {vdd}
xbias vdd 0 en ib_s1 ib_s2 ib_s3 ib_cm ib_dac ib_ref ib_lpf gurmic_bias
xtia vdd 0 en inp inn outp outn outp outn cal gtrim3 gtrim2 gtrim1 gtrim0 l1p l1n ib_s1 ib_s2 ib_s3 ib_cm
+ ib_ref vcm vcmfb vcmfb gurmic_tia
xdac vdd 0 ib_dac d5 0 0 0 0 0 l1p l1n gurmic_dac
xlatch vdd 0 outp outn 0 vdd lq lqb gurmic_latch
xdemod vdd 0 run 0 outp outn dmp dmn gurmic_demod
xlpf vdd 0 run ib_lpf vcm gtrim3 gtrim2 gtrim1 gtrim0 dmp dmn bbp bbn gurmic_lpf
* the ADC's input
cadcp bbp 0 2p
cadcn bbn 0 2p
xwires 0 en inp inn outp outn gtrim3 gtrim2 gtrim1 gtrim0 lq vdd bbp bbn ib_s1 ib_s2 ib_s3 ib_cm
+ ib_dac ib_ref ib_lpf cal l1p l1n vcm vcmfb d5 0 0 0 0 0 0 0 0 dmp dmn run gurmic_afe_wires
vexp excp 0 0
vexn excn 0 {vdd}
xbr excp excn inp inn 0 gurmic_bridge delta=0
* test port, into inp and out of inn
iac inn inp dc 0 ac 1
btk tk 0 v=temper
rtk tk 0 1meg

.control
set num_threads=1
op

* ---- transimpedance and filter gain ---------------------------------------------------------------
ac lin 1 10k 10k
print mag(v(outp) - v(outn)) > bbnoise_tz.txt
ac lin 1 1k 1k
print mag(v(bbp) - v(bbn))/mag(v(outp) - v(outn)) > bbnoise_gain.txt

* ---- the filter's own at 1 kHz, every source -----------------------------------------------------
noise v(bbp, bbn) iac lin 1 1k 1k 1
print all > bbnoise_parts.txt

* ---- TIA output at the carrier's odd harmonics ----------------------------------------------------
foreach k 1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 31
  let fk = $k*200e3
  noise v(outp, outn) iac lin 1 $&fk $&fk
  print frequency >> bbnoise_tia.txt
  print onoise_spectrum >> bbnoise_tia.txt
end

.endc
.end
