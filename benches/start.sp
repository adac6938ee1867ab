Gurmic start bench
* ==================================================================================================
* start.sp  Bias start-up from zero and wake-up from power-down
* ==================================================================================================
.include ../cells/gurmic_bias.sp
.include ../cells/gurmic_dac.sp
.include ../cells/gurmic_afe_wires.sp

* ---- fixture -------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
vib vdd vddb 0
* en: on from 10 ns, off 12 to 16 us, then a wake-up
ven ens 0 pwl(0 0 10n 0 11n {vdd} 12u {vdd} 12.001u 0 16u 0 16.001u {vdd})
ren ens en 1k

xbias vddb 0 en o1 o2 o3 o4 o5 o6 o7 gurmic_bias
vs1 o1 r1 0
vs2 o2 r2 0
vs3 o3 r3 0
vs4 o4 r4 0
vs5 o5 r5 0
vs6 o6 r6 0
vs7 o7 r7 0

* ---- receivers, sized as gurmic_tia.sp and gurmic_dac.sp draw them --------------------------------
* Each core output goes into its diode, the diode's power-down pull-down and the gates of its
* mirror copies. The copies' drains go to vdd, which leaves their gate load as in the core.
xmien_n enb en 0 0 sg13_lv_nmos w=0.3u l=0.13u
xmien_p enb en vdd vdd sg13_lv_pmos w=1u l=0.5u
* S1 tail
xmd1 r1 r1 0 0 sg13_lv_nmos w=2u l=1u
xmpd1 r1 enb 0 0 sg13_lv_nmos w=1u l=0.13u
xm1t vdd r1 0 0 sg13_lv_nmos w=70u l=1u ng=35
* S2 tail
xmd2 r2 r2 0 0 sg13_lv_nmos w=2u l=1u
xmpd2 r2 enb 0 0 sg13_lv_nmos w=1u l=0.13u
xm2t vdd r2 0 0 sg13_lv_nmos w=16u l=1u ng=8
* S3 tail
xmd3 r3 r3 0 0 sg13_lv_nmos w=2u l=1u
xmpd3 r3 enb 0 0 sg13_lv_nmos w=1u l=0.13u
xm3t vdd r3 0 0 sg13_lv_nmos w=74u l=1u ng=37
* CMFB tail, its footer on
xmdc r4 r4 0 0 sg13_lv_nmos w=2u l=1u
xmpd4 r4 enb 0 0 sg13_lv_nmos w=1u l=0.13u
xmct vdd r4 tcs 0 sg13_lv_nmos w=18u l=1u ng=9
xmcf tcs en 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
* V_CM replica sinks
xmdr r6 r6 0 0 sg13_lv_nmos w=2u l=1u
xmpd5 r6 enb 0 0 sg13_lv_nmos w=1u l=0.13u
xmrs1 vdd r6 0 0 sg13_lv_nmos w=2u l=1u
xmrs2 vdd r6 0 0 sg13_lv_nmos w=6u l=1u ng=3
* baseband filter's mirrors, footers on
xmdl r7 r7 0 0 sg13_lv_nmos w=2u l=1u
xmlt vdd r7 0 0 sg13_lv_nmos w=4u l=1u ng=2
xmlsa vdd r7 0 0 sg13_lv_nmos w=6u l=1u ng=3
xmlsb vdd r7 0 0 sg13_lv_nmos w=6u l=1u ng=3
xmlc vdd r7 0 0 sg13_lv_nmos w=2u l=1u
* trim DAC at code 32, its own reference on ib_dac
xdac vdd 0 r5 vdd 0 0 0 0 0 l1p l1n gurmic_dac
* stand-ins for the stage-1 loads
rl1p vdd l1p 10k
rl1n vdd l1n 10k
* top-level wire loads, on the bias side of each probe
xwires 0 en 0 0 0 0 0 0 0 0 0 0 0 0 o1 o2 o3 o4 o5 o6 0 0 l1p l1n 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0
+ gurmic_afe_wires

.control
save i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vib) v(en) v(vdd)
tran 2n 28u 0 5n uic
let hv = 0.5*vecmax(v(vdd))
* ---- en edges and final currents -----------------------------------------------------------------
let ta = time + 1*(v(en) lt hv) + 1*(time gt 12u)
let ten1 = vecmin(ta)
let tb = time + 1*(v(en) lt hv) + 1*(time lt 14u)
let ten2 = vecmin(tb)
meas tran f1 avg i(vs1) from=10u to=12u
meas tran f2 avg i(vs2) from=10u to=12u
meas tran f3 avg i(vs3) from=10u to=12u
meas tran f4 avg i(vs4) from=10u to=12u
meas tran f5 avg i(vs5) from=10u to=12u
meas tran f6 avg i(vs6) from=10u to=12u
meas tran f7 avg i(vs7) from=10u to=12u
meas tran g1 avg i(vs1) from=26u to=28u
meas tran g2 avg i(vs2) from=26u to=28u
meas tran g3 avg i(vs3) from=26u to=28u
meas tran g4 avg i(vs4) from=26u to=28u
meas tran g5 avg i(vs5) from=26u to=28u
meas tran g6 avg i(vs6) from=26u to=28u
meas tran g7 avg i(vs7) from=26u to=28u
meas tran ibias avg i(vib) from=10u to=12u
* ---- settling within 5% --------------------------------------------------------------------------
* windows: start 1 from its en edge to 12 us, start 2 from its en edge to the end
let w1 = (time ge ten1) * (time lt 12u)
let w2 = (time ge ten2)
* last time outside the 5% band in each window, for each output
let fin1 = vector(7)
let fin2 = vector(7)
let fin1[0] = f1
let fin1[1] = f2
let fin1[2] = f3
let fin1[3] = f4
let fin1[4] = f5
let fin1[5] = f6
let fin1[6] = f7
let fin2[0] = g1
let fin2[1] = g2
let fin2[2] = g3
let fin2[3] = g4
let fin2[4] = g5
let fin2[5] = g6
let fin2[6] = g7
let tl1 = ten1
let tl2 = ten2
let b = w1 * (abs(i(vs1)/f1 - 1) gt 0.05)
let x = vecmax(time*b)
let tl1 = tl1 + (x - tl1)*(x gt tl1)
let b = w1 * (abs(i(vs2)/f2 - 1) gt 0.05)
let x = vecmax(time*b)
let tl1 = tl1 + (x - tl1)*(x gt tl1)
let b = w1 * (abs(i(vs3)/f3 - 1) gt 0.05)
let x = vecmax(time*b)
let tl1 = tl1 + (x - tl1)*(x gt tl1)
let b = w1 * (abs(i(vs4)/f4 - 1) gt 0.05)
let x = vecmax(time*b)
let tl1 = tl1 + (x - tl1)*(x gt tl1)
let b = w1 * (abs(i(vs5)/f5 - 1) gt 0.05)
let x = vecmax(time*b)
let tl1 = tl1 + (x - tl1)*(x gt tl1)
let b = w1 * (abs(i(vs6)/f6 - 1) gt 0.05)
let x = vecmax(time*b)
let tl1 = tl1 + (x - tl1)*(x gt tl1)
let b = w1 * (abs(i(vs7)/f7 - 1) gt 0.05)
let x = vecmax(time*b)
let tl1 = tl1 + (x - tl1)*(x gt tl1)
let b = w2 * (abs(i(vs1)/g1 - 1) gt 0.05)
let x = vecmax(time*b)
let tl2 = tl2 + (x - tl2)*(x gt tl2)
let b = w2 * (abs(i(vs2)/g2 - 1) gt 0.05)
let x = vecmax(time*b)
let tl2 = tl2 + (x - tl2)*(x gt tl2)
let b = w2 * (abs(i(vs3)/g3 - 1) gt 0.05)
let x = vecmax(time*b)
let tl2 = tl2 + (x - tl2)*(x gt tl2)
let b = w2 * (abs(i(vs4)/g4 - 1) gt 0.05)
let x = vecmax(time*b)
let tl2 = tl2 + (x - tl2)*(x gt tl2)
let b = w2 * (abs(i(vs5)/g5 - 1) gt 0.05)
let x = vecmax(time*b)
let tl2 = tl2 + (x - tl2)*(x gt tl2)
let b = w2 * (abs(i(vs6)/g6 - 1) gt 0.05)
let x = vecmax(time*b)
let tl2 = tl2 + (x - tl2)*(x gt tl2)
let b = w2 * (abs(i(vs7)/g7 - 1) gt 0.05)
let x = vecmax(time*b)
let tl2 = tl2 + (x - tl2)*(x gt tl2)
* A dead output counts as never settled, the whole window.
if vecmin(fin1) lt 0.2e-6
  let tl1 = 12u
end
if vecmin(fin2) lt 0.2e-6
  let tl2 = 28u
end
* ---- figures -------------------------------------------------------------------------------------
* t_bias_us is the later of the two starts
let t_zero_us = (tl1 - ten1)*1e6
let t_wake_us = (tl2 - ten2)*1e6
let t_bias_us = t_zero_us + (t_wake_us - t_zero_us)*(t_wake_us gt t_zero_us)
let ib_s1_ua = f1*1e6
let ib_s2_ua = f2*1e6
let ib_s3_ua = f3*1e6
let ib_cm_ua = f4*1e6
let ib_dac_ua = f5*1e6
let ib_ref_ua = f6*1e6
let ib_lpf_ua = f7*1e6
let i_bias_ua = ibias*1e6
print t_bias_us
print t_zero_us
print t_wake_us
print ib_s1_ua
print ib_s2_ua
print ib_s3_ua
print ib_cm_ua
print ib_dac_ua
print ib_ref_ua
print ib_lpf_ua
print i_bias_ua
.endc
.end
