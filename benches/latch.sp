Gurmic latch: input-referred offset (one binary search a mismatch sample) and decision time
* The latch sees what it sees in the chip: its clock from a kit buffer (lclk's driver), and on
* each input V_CM +- vd/2 through 1 kOhm with the next stage's 0.5 pF, as a TIA output would
* present it. V_CM = vdd - 0.5 V, where the TIA outputs sit.
* Clock: 2 MHz, 50 % duty, first rising edge 20 ns after the start (the latch resets in < 2 ns).
* Search: q = 1 means V(inp) - V(inn) > vos. Eleven transient runs halve [-50, +50] mV down to
* 49 uV; each run is one reset phase and one evaluation, read 15 ns after the edge. The mismatch
* draw stays the same across alterparam and reset.
* Decision time: the clock's second rising edge at 1 mV above the offset found, after a first
* decision at 10 mV below it (q starts at 0): clk at vdd/2 to q at vdd/2.
* Prints vos_mv (signed, mV) and tdec_ns (ns).
.include ../cells/gurmic_latch.sp
.param vd = 0
.param vpre = 0
vdd vdd 0 {vdd}
vcm cm 0 {vdd - 0.5}
vp sp cm pwl(0 {vpre/2} 300n {vpre/2} 310n {vd/2})
vn sn cm pwl(0 {-vpre/2} 300n {-vpre/2} 310n {-vd/2})
rp sp inp 1k
rn sn inn 1k
cp inp 0 0.5p
cn inn 0 0.5p
vck ck0 0 pulse(0 {vdd} 20n 1n 1n 249n 500n)
xck clk ck0 vdd 0 sg13g2_buf_1
xdut vdd 0 inp inn clk vdd q qb gurmic_latch
.control
let lo = -50m
let hi = 50m
let k = 0
while k < 11
  let mid = (lo + hi)/2
  alterparam vd = $&mid
  alterparam vpre = $&mid
  reset
  tran 20p 35n 0 20p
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
* an offset at either end of the range is no measurement: print nothing, so that the row fails
if abs(vos) < 45m
  let vos_mv = vos*1000
  print vos_mv
else
  echo "latch offset outside the search range"
end
* decision time at 1 mV overdrive, from q = 0
let vdec = vos + 1m
let vp0 = vos - 10m
alterparam vd = $&vdec
alterparam vpre = $&vp0
reset
tran 20p 540n 0 100p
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
