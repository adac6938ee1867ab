* Gurmic lpf_loop bench
* ==================================================================================================
* lpf_loop.sp  Differential and CMFB loop gains of the filter's OTA
* ==================================================================================================
* Middlebrook's double injection at the OTA outputs, which the filter's top joins to its network.
* The CM sense hangs on the network side, so one break opens both loops.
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
* filter on the TIA outputs, OTA and network apart
xota vdd 0 run ib_lpf vcm gp gn aop aon scm gurmic_lpf_ota
xnet vdd 0 run gtrim3 gtrim2 gtrim1 gtrim0 outp outn gp gn vnp vnn scm bbp bbn gurmic_lpf_net
* ADC input
cadcp bbp 0 2p
cadcn bbn 0 2p
* top-level wire loads
xwires 0 en inp inn outp outn gtrim3 gtrim2 gtrim1 gtrim0 lq vdd bbp bbn ib_s1 ib_s2 ib_s3 ib_cm
+ ib_dac ib_ref ib_lpf cal l1p l1n vcm vcmfb d5 0 0 0 0 0 0 0 0 0 0 run gurmic_afe_wires
* bridge at rest
vexp excp 0 0
vexn excn 0 {vdd}
xbr excp excn inp inn 0 gurmic_bridge delta=0

* ---- loop break ----------------------------------------------------------------------------------
vta vnn aon dc 0 ac 0.5
vtb vnp aop dc 0 ac -0.5
ita 0 aon dc 0 ac 0
itb 0 aop dc 0 ac 0

.control
set num_threads=1

* ---- differential loop ---------------------------------------------------------------------------
* T = (Tv*Ti - 1)/(Tv + Ti + 2) from a voltage and a current injection
op
ac dec 50 10 100meg
let tv = -(v(aop) - v(aon))/(v(vnp) - v(vnn))
* OTA gain into the network, gp to aop non-inverting
let aota = (v(aop) - v(aon))/(v(gp) - v(gn))
let am = mag(aota)
meas ac a_dc find am at=10
meas ac f_unity when am=1 fall=last
let ota_gain_db = 20*log10(a_dc)
let gbw_mhz = f_unity/1e6
print ota_gain_db
print gbw_mhz
alter vta acmag=0
alter vtb acmag=0
alter ita acmag=0.5
alter itb acmag=-0.5
ac dec 50 10 100meg
let ifb = -(vta#branch - vtb#branch)
let ti = (1 - ifb)/ifb
let tv = ac1.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fc_dm when tm=1 fall=last
meas ac ph_dm find tp when tm=1 fall=last
let pm_dm_deg = 180 + ph_dm
let fc_dm_mhz = fc_dm/1e6
print pm_dm_deg
print fc_dm_mhz

* ---- CMFB loop -----------------------------------------------------------------------------------
alter ita acmag=0
alter itb acmag=0
alter vta acmag=0.5
alter vtb acmag=0.5
ac dec 50 10 100meg
let tvc = -(v(aop) + v(aon))/(v(vnp) + v(vnn))
alter vta acmag=0
alter vtb acmag=0
alter ita acmag=0.5
alter itb acmag=0.5
ac dec 50 10 100meg
let ifc = -(vta#branch + vtb#branch)
let tic = (1 - ifc)/ifc
let tvc = ac3.tvc
let tc = (tvc*tic - 1)/(tvc + tic + 2)
let tcm = mag(tc)
let tcp = 180/pi*cph(tc)
meas ac fc_cm when tcm=1 fall=last
meas ac ph_cm find tcp when tcm=1 fall=last
let pm_cm_deg = 180 + ph_cm
let fc_cm_mhz = fc_cm/1e6

print pm_cm_deg
print fc_cm_mhz
.endc
.end
