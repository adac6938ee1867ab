* Gurmic chan bench
* ==================================================================================================
* chan.sp  Whole channel from enable, logic co-simulated
* ==================================================================================================
.include ../cells/gurmic_afe.sp
.include bridge.inc
.include gain_trim.inc
.include ctrl.inc

* ---- stimulus ------------------------------------------------------------------------------------
* The clock stops after calibration, which ends near 16 us at every corner, so that idd_ua is
* the current with the clock stopped.
.param delta = 10f
.param ten = 0.5u
.param tclkstop = 20.1u
.param tstop = 46u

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
xbr excp excn inp inn 0 gurmic_bridge delta={delta}
xadc bbp bbn 0 gurmic_adc
xctl clk en car cmp rst_n d5 d4 d3 d2 d1 d0 cal_l lclk_l run_l rdy_l vddl 0 gurmic_ctrl_cosim

.meas tran delta_ff param='delta*1e15'

.control
* benches/chan_post.py reads chan.txt
save v(outp) v(outn) v(inp) v(inn) v(car) v(excp) v(en) v(clk) v(xafe.cal) v(xafe.d5) v(xafe.d4) v(xafe.d3) v(xafe.d2) v(xafe.d1) v(xafe.d0) v(xafe.lclk) v(xafe.vcm) i(vdd) v(excn) v(cmp)
tran 5n 46u 0 20n uic
let vcm = v(xafe.vcm)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata chan.txt v(outp) v(outn) v(inp) v(inn) v(car) v(excp) v(en) v(clk) v(xafe.cal) v(xafe.d5) v(xafe.d4) v(xafe.d3) v(xafe.d2) v(xafe.d1) v(xafe.d0) v(xafe.lclk) vcm i(vdd) v(excn)
* datasheet curve
wrdata chan_cmp.txt v(cmp)
.endc
.end
