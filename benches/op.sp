* Gurmic op bench
* ==================================================================================================
* op.sp  Signal-path headroom and branch currents of the TIA core and filter
* ==================================================================================================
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
* the core's own supply, for its current
vddt vddt 0 {vdd}
ven en 0 {vdd}
vcal cal 0 0
vd5 d5 0 {vdd}
xbias vdd 0 en ib_s1 ib_s2 ib_s3 ib_cm ib_dac ib_ref ib_lpf gurmic_bias
* core from its schematic subcircuits, whose devices are read by name
xamp vddt 0 en inp inn outp outn cal l1p l1n ib_s1 ib_s2 ib_s3 ib_cm ib_ref vcm vcmfb vcmfb gurmic_tia_amp
xfba inp outn vddt 0 gtrim3 gtrim2 gtrim1 gtrim0 gurmic_tia_fb
xfbb inn outp vddt 0 gtrim3 gtrim2 gtrim1 gtrim0 gurmic_tia_fb
* DAC current probes
vml1p l1p l1pd 0
vml1n l1n l1nd 0
xdac vdd 0 ib_dac d5 0 0 0 0 0 l1pd l1nd gurmic_dac
xlatch vdd 0 outp outn 0 vdd lq lqb gurmic_latch
* baseband filter straight on the TIA outputs, on its own supply for its current
vrun run 0 {vdd}
vddf vddf 0 {vdd}
xlpf vddf 0 run ib_lpf vcm gtrim3 gtrim2 gtrim1 gtrim0 outp outn bbp bbn gurmic_lpf
cadcp bbp 0 2p
cadcn bbn 0 2p
* top-level wire loads
xwires 0 en inp inn outp outn gtrim3 gtrim2 gtrim1 gtrim0 lq vdd bbp bbn ib_s1 ib_s2 ib_s3 ib_cm
+ ib_dac ib_ref ib_lpf cal l1p l1n vcm vcmfb d5 0 0 0 0 0 0 0 0 0 0 run gurmic_afe_wires
vexp excp 0 0
vexn excn 0 {vdd}
xbr excp excn inp inn 0 gurmic_bridge delta=0
* DC test current, into inp and out of inn
idc inn inp dc 0

.control
* Each operating point opens its own plot (op1 rest, op2 probe, op3 +0.18 V, op4 -0.18 V a side,
* op5 and op6 the filter at +-0.1 V a side), which keeps its margins as mg_<device> until they are
* combined at the end. The filter's gain of 4 would clip it at the TIA's own +-0.18 V, which the
* demodulated signal never reaches, so the filter is held to its own full scale instead.
* ---- at rest -------------------------------------------------------------------------------------
* margin = V_DS - V_DSsat from the model's vds and vdss
op
let vcm_mv = v(vcm)*1000
let voc_mv = (v(outp) + v(outn))/2*1000
let i_s1_ua = @n.xamp.xm1t.nsg13_lv_nmos[ids]*1e6
let i_s2_ua = @n.xamp.xm2t.nsg13_lv_nmos[ids]*1e6
let i_s3_ua = @n.xamp.xm3t.nsg13_lv_nmos[ids]*1e6
let i_cm_ua = @n.xamp.xmct.nsg13_lv_nmos[ids]*1e6
let i_rep_ua = (@n.xamp.xmrs1.nsg13_lv_nmos[ids] + @n.xamp.xmrs2.nsg13_lv_nmos[ids])*1e6
let i_dac_ua = (vml1p#branch + vml1n#branch)*1e6
let i_lpf_ua = -vddf#branch*1e6
let voc_lpf_mv = (v(bbp) + v(bbn))/2*1000
let vod_lpf0 = v(bbp) - v(bbn)
* the DAC's current flows through the S1 loads, so it is taken off the core's
let i_core_ua = -vddt#branch*1e6 - i_dac_ua
let vod0 = v(outp) - v(outn)
foreach d xm1a xm1b xm1t xm2a xm2b xm2t xm3a xm3b xm3t xmc1 xmc2 xmct
  let mg_{$d} = (abs(@n.xamp.{$d}.nsg13_lv_nmos[vds]) - abs(@n.xamp.{$d}.nsg13_lv_nmos[vdss]))*1000
end
foreach d xmpa xmpb
  let mg_{$d} = (abs(@n.xamp.{$d}.nsg13_lv_pmos[vds]) - abs(@n.xamp.{$d}.nsg13_lv_pmos[vdss]))*1000
end
foreach d xm1a xm1b xm1t xm2sa xm2sb xmct xmc1 xmc2
  let mf_{$d} = (abs(@n.xlpf.xota.{$d}.nsg13_lv_nmos[vds]) - abs(@n.xlpf.xota.{$d}.nsg13_lv_nmos[vdss]))*1000
end
foreach d xm1la xm1lb xm2a xm2b
  let mf_{$d} = (abs(@n.xlpf.xota.{$d}.nsg13_lv_pmos[vds]) - abs(@n.xlpf.xota.{$d}.nsg13_lv_pmos[vdss]))*1000
end
* ---- the current for 0.36 V differential, from the DC transimpedance at 0.18 uA ------------------
alter idc dc=0.18u
op
let zdc = (v(outp) - v(outn) - op1.vod0)/0.18e-6
let ipk = 0.36/zdc
* ---- outputs at +0.18 V a side -------------------------------------------------------------------
alter idc dc=$&ipk
op
let vod_pos_mv = (v(outp) - v(outn))*1000
let ineg = -op2.ipk
foreach d xm1a xm1b xm1t xm2a xm2b xm2t xm3a xm3b xm3t xmc1 xmc2 xmct
  let mg_{$d} = (abs(@n.xamp.{$d}.nsg13_lv_nmos[vds]) - abs(@n.xamp.{$d}.nsg13_lv_nmos[vdss]))*1000
end
foreach d xmpa xmpb
  let mg_{$d} = (abs(@n.xamp.{$d}.nsg13_lv_pmos[vds]) - abs(@n.xamp.{$d}.nsg13_lv_pmos[vdss]))*1000
end
* ---- outputs at -0.18 V a side -------------------------------------------------------------------
alter idc dc=$&ineg
op
let vod_neg_mv = (v(outp) - v(outn))*1000
foreach d xm1a xm1b xm1t xm2a xm2b xm2t xm3a xm3b xm3t xmc1 xmc2 xmct
  let mg_{$d} = (abs(@n.xamp.{$d}.nsg13_lv_nmos[vds]) - abs(@n.xamp.{$d}.nsg13_lv_nmos[vdss]))*1000
end
foreach d xmpa xmpb
  let mg_{$d} = (abs(@n.xamp.{$d}.nsg13_lv_pmos[vds]) - abs(@n.xamp.{$d}.nsg13_lv_pmos[vdss]))*1000
end
* ---- filter at +0.1 V a side --------------------------------------------------------------------
let ilp = 0.05/op2.zdc
alter idc dc=$&ilp
op
let vod_lpf_pos_mv = (v(bbp) - v(bbn))*1000
let iln = -0.05/op2.zdc
foreach d xm1a xm1b xm1t xm2sa xm2sb xmct xmc1 xmc2
  let mf_{$d} = (abs(@n.xlpf.xota.{$d}.nsg13_lv_nmos[vds]) - abs(@n.xlpf.xota.{$d}.nsg13_lv_nmos[vdss]))*1000
end
foreach d xm1la xm1lb xm2a xm2b
  let mf_{$d} = (abs(@n.xlpf.xota.{$d}.nsg13_lv_pmos[vds]) - abs(@n.xlpf.xota.{$d}.nsg13_lv_pmos[vdss]))*1000
end
* ---- filter at -0.1 V a side --------------------------------------------------------------------
alter idc dc=$&iln
op
let vod_lpf_neg_mv = (v(bbp) - v(bbn))*1000
foreach d xm1a xm1b xm1t xm2sa xm2sb xmct xmc1 xmc2
  let mf_{$d} = (abs(@n.xlpf.xota.{$d}.nsg13_lv_nmos[vds]) - abs(@n.xlpf.xota.{$d}.nsg13_lv_nmos[vdss]))*1000
end
foreach d xm1la xm1lb xm2a xm2b
  let mf_{$d} = (abs(@n.xlpf.xota.{$d}.nsg13_lv_pmos[vds]) - abs(@n.xlpf.xota.{$d}.nsg13_lv_pmos[vdss]))*1000
end
* ---- smallest margin of each device over the three states, and over all --------------------------
let headroom_mv = 1e4
foreach d xm1a xm1b xm1t xm2a xm2b xm2t xm3a xm3b xm3t xmc1 xmc2 xmct xmpa xmpb
  let a = op1.mg_{$d}
  let b = op3.mg_{$d}
  let c = op4.mg_{$d}
  let ab = a*(a le b) + b*(a gt b)
  let hr_{$d}_mv = ab*(ab le c) + c*(ab gt c)
  let headroom_mv = hr_{$d}_mv*(hr_{$d}_mv lt headroom_mv) + headroom_mv*(hr_{$d}_mv ge headroom_mv)
  print hr_{$d}_mv
end
foreach d xm1a xm1b xm1t xm2sa xm2sb xmct xmc1 xmc2 xm1la xm1lb xm2a xm2b
  let a = op1.mf_{$d}
  let b = op5.mf_{$d}
  let c = op6.mf_{$d}
  let ab = a*(a le b) + b*(a gt b)
  let hr_lpf_{$d}_mv = ab*(ab le c) + c*(ab gt c)
  let headroom_mv = hr_lpf_{$d}_mv*(hr_lpf_{$d}_mv lt headroom_mv) + headroom_mv*(hr_lpf_{$d}_mv ge headroom_mv)
  print hr_lpf_{$d}_mv
end
print headroom_mv
print op3.vod_pos_mv
print op4.vod_neg_mv
print op1.vcm_mv
print op1.voc_mv
print op1.i_s1_ua
print op1.i_s2_ua
print op1.i_s3_ua
print op1.i_cm_ua
print op1.i_rep_ua
print op1.i_dac_ua
print op1.i_core_ua
print op1.i_lpf_ua
print op1.voc_lpf_mv
print op5.vod_lpf_pos_mv
print op6.vod_lpf_neg_mv
.endc
.end
