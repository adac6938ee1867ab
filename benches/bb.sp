* Gurmic bb bench
* ==================================================================================================
* bb.sp  Baseband output of the whole channel, sensor step
* ==================================================================================================
* The channel wakes from enable with the logic co-simulated as in chan, and the clock stops after
* calibration. The sensor holds delta1 through the wake-up and the first level, and moves to delta2
* at tstep with its charge conserved (gurmic_bridge_step).
.include ../cells/gurmic_afe.sp
.include bridge.inc
.include gain_trim.inc
.include ctrl.inc

* ---- stimulus ------------------------------------------------------------------------------------
.param delta1 = -10f
.param delta2 = 10f
.param ten = 0.5u
.param tclkstop = 20.1u
.param tstep = 98u

vdd vdd 0 {vdd}
* drivers, 2 ns edges through 1 kOhm
ven en0 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
ren en0 en 1k
vclk clkr 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
* clock gated while low, on the source side of its 1 kOhm
bclk clk0 0 v = v(clkr) * (time < tclkstop ? 1 : 0)
rclk clk0 clk 1k
vcar car0 0 pulse(0 {vdd} 1u 2n 2n 2.498u 5u)
rcar car0 car 1k

* ---- channel -------------------------------------------------------------------------------------
xafe vdd 0 en car inp inn outp outn gtrim3 gtrim2 gtrim1 gtrim0 d5 d4 d3 d2 d1 d0
+ cal_l lclk_l run_l rdy_l cmp excp excn vddl rst_n rdy bbp bbn gurmic_afe
xbr excp excn inp inn 0 gurmic_bridge_step delta1={delta1} delta2={delta2} tstep={tstep}
xadc bbp bbn 0 gurmic_adc
xctl clk en car cmp rst_n d5 d4 d3 d2 d1 d0 cal_l lclk_l run_l rdy_l vddl 0 gurmic_ctrl_cosim

.meas tran delta1_ff param='delta1*1e15'
.meas tran delta2_ff param='delta2*1e15'
.meas tran tstep_us param='tstep*1e6'

.control
set num_threads=1
* benches/bb_post.py reads bb.txt
save v(bbp) v(bbn) v(outp) v(outn) v(car) v(en) v(clk) v(xafe.run)
tran 5n 180u 0 20n uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata bb.txt v(bbp) v(bbn) v(outp) v(outn) v(car) v(en) v(clk) v(xafe.run)
.endc
.end
