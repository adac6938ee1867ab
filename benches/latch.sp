Gurmic latch bench
* ==================================================================================================
* latch.sp  StrongARM offset and decision time
* ==================================================================================================
.include ../cells/gurmic_latch.sp
.include ../cells/gurmic_afe_wires.sp

* ---- fixture -------------------------------------------------------------------------------------
* Inputs through 1 kOhm and 0.5 pF, as the TIA presents them, at vdd - 0.4 V. The op bench puts the
* core's output common mode (voc_mv) 0.376 to 0.434 V below vdd over tt, slow, fast and both supply
* ends, so vdd - 0.4 V is within 35 mV of it at every corner.
.param vd = 0
.param vpre = 0
vdd vdd 0 {vdd}
vcm cm 0 {vdd - 0.4}
vp sp cm pwl(0 {vpre/2} 300n {vpre/2} 310n {vd/2})
vn sn cm pwl(0 {-vpre/2} 300n {-vpre/2} 310n {-vd/2})
rp sp inp 1k
rn sn inn 1k
cp inp 0 0.5p
cn inn 0 0.5p
* clock through the kit buffer that drives lclk
vck ck0 0 pulse(0 {vdd} 20n 1n 1n 249n 500n)
xck clk ck0 vdd 0 sg13g2_buf_1
xdut vdd 0 inp inn clk vdd q qb gurmic_latch
* top-level wire loads of the core's outputs, lclk and cmp
xwires 0 0 0 0 inp inn 0 0 0 0 q vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk 0 0 0 0 0
+ gurmic_afe_wires
.control
* ---- offset, eleven halvings of +-50 mV ----------------------------------------------------------
* Each run is one reset and two evaluations, and the second is read. The first after power-up starts
* with the tail at its operating point, whereas in the search it has recovered for only 250 ns, which
* moved the offset of single samples by up to 1.5 mV at slow. The first evaluation, 10 mV below,
* clears q so that only the second can set it. A 0.5 ns step limit gives the same offsets as 20 ps.
* The mismatch draw survives alterparam and reset.
let lo = -50m
let hi = 50m
let k = 0
while k < 11
  let mid = (lo + hi)/2
  let below = mid - 10m
  alterparam vd = $&mid
  alterparam vpre = $&below
  reset
  tran 20p 545n 0 500p
  let qv = v(q)[length(time) - 1]
  let vh = v(vdd)[0]/2
  if qv > vh
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let vos = (lo + hi)/2
* An offset at either end of the range is no measurement, so nothing is printed and the row fails.
if abs(vos) < 45m
  let vos_mv = vos*1000
  print vos_mv
else
  echo "latch offset outside the search range"
end
* ---- decision time at 1 mV overdrive, from q = 0 -------------------------------------------------
let vdec = vos + 1m
let vp0 = vos - 10m
alterparam vd = $&vdec
alterparam vpre = $&vp0
reset
tran 20p 640n 0 100p
let vh = v(vdd)[0]/2
meas tran tclk when v(clk)=vh rise=2
meas tran tq when v(q)=vh rise=1 td=500n
meas tran qlow find v(q) at=500n
if qlow < vh
  let tdec_ns = (tq - tclk)*1e9
  print tdec_ns
else
  echo "q was not 0 before the second edge"
end
.endc
.end
