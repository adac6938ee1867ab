* Gurmic lpf bench
* ==================================================================================================
* lpf.sp  Offset and response of the baseband filter on the TIA
* ==================================================================================================
* The filter hangs on the TIA outputs without the demodulator. A second TIA with its own bias and
* no filter gives the open-circuit source voltage, so the response includes the TIA's closed-loop
* output impedance.
.include ../cells/gurmic_bias.sp
.include ../cells/gurmic_tia.sp
.include ../cells/gurmic_dac.sp
.include ../cells/gurmic_latch.sp
.include ../cells/gurmic_lpf.sp
.include ../cells/gurmic_afe_wires.sp
.include bridge.inc
.include gain_trim.inc

* ---- fixture -------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrun run 0 {vdd}
vcal cal 0 0
vd5 d5 0 {vdd}
xbias vdd 0 en ib_s1 ib_s2 ib_s3 ib_cm ib_dac ib_ref ib_lpf gurmic_bias
xtia vdd 0 en inp inn outp outn outp outn cal gtrim3 gtrim2 gtrim1 gtrim0 l1p l1n ib_s1 ib_s2 ib_s3 ib_cm
+ ib_ref vcm vcmfb vcmfb gurmic_tia
xdac vdd 0 ib_dac d5 0 0 0 0 0 l1p l1n gurmic_dac
xlatch vdd 0 outp outn 0 vdd lq lqb gurmic_latch
* the filter's own supply, for its current
vddf vddf 0 {vdd}
xlpf vddf 0 run ib_lpf vcm gtrim3 gtrim2 gtrim1 gtrim0 outp outn bbp bbn gurmic_lpf
* ADC input
cadcp bbp 0 2p
cadcn bbn 0 2p
* top-level wire loads
xwires 0 en inp inn outp outn gtrim3 gtrim2 gtrim1 gtrim0 lq vdd bbp bbn ib_s1 ib_s2 ib_s3 ib_cm
+ ib_dac ib_ref ib_lpf cal l1p l1n vcm vcmfb d5 0 0 0 0 0 0 0 0 0 0 run gurmic_afe_wires
vexp excp 0 0
vexn excn 0 {vdd}
xbr excp excn inp inn 0 gurmic_bridge delta=0
iac inn inp dc 0 ac 1

* ---- reference TIA, unloaded ---------------------------------------------------------------------
xbias2 vdd 0 en jb_s1 jb_s2 jb_s3 jb_cm jb_dac jb_ref jb_lpf gurmic_bias
xtia2 vdd 0 en jnp jnn top ton top ton cal gtrim3 gtrim2 gtrim1 gtrim0 k1p k1n jb_s1 jb_s2 jb_s3 jb_cm
+ jb_ref jcm jcmfb jcmfb gurmic_tia
xdac2 vdd 0 jb_dac d5 0 0 0 0 0 k1p k1n gurmic_dac
xlatch2 vdd 0 top ton 0 vdd kq kqb gurmic_latch
xbr2 excp excn jnp jnn 0 gurmic_bridge delta=0
iac2 jnn jnp dc 0 ac 1

.control
set num_threads=1

* ---- operating point -----------------------------------------------------------------------------
* the filter's own offset is its output less its gain times the TIA's offset
op
let vod_tia_mv = (v(outp) - v(outn))*1000
let vod_bb_mv = (v(bbp) - v(bbn))*1000
let vic_mv = (v(outp) + v(outn))/2*1000
let voc_mv = (v(bbp) + v(bbn))/2*1000
let vcm_mv = v(vcm)*1000
let idd_ua = -vddf#branch*1e6

* ---- response ------------------------------------------------------------------------------------
ac dec 50 100 10meg
let h = (v(bbp) - v(bbn))/(v(top) - v(ton))
let hm = mag(h)
meas ac gain_vv find hm at=100
let hn = hm/gain_vv
meas ac fc when hn=0.70711 fall=1
meas ac a400k find hn at=400k
meas ac hmax max hn from=100 to=1meg
let fc_khz = fc/1e3
let rej_db = -20*log10(a400k)
let peak_db = 20*log10(hmax)
let hr = real(h)
let hi = imag(h)
set wr_singlescale
set wr_vecnames
wrdata lpf_h.txt hr hi
let vos_mv = op1.vod_bb_mv - gain_vv*op1.vod_tia_mv
print vos_mv
print fc_khz
print rej_db
print peak_db
print op1.vod_tia_mv
print op1.vic_mv
print op1.voc_mv
print op1.vcm_mv
print op1.idd_ua
.endc
.end
