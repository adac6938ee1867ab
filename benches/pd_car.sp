Gurmic pd_car bench
* ==================================================================================================
* pd_car.sp  Power-down entered from RUN with the carrier high
* ==================================================================================================
* The whole channel as in chan, logic co-simulated. EN rises at 1 us and the channel wakes, trims
* and enters RUN in the carrier's low phase. The clock stops at 21.1 us, the carrier rises at
* 21.5 us and stays high, and EN falls 1.5 us later while the bridge is driven.
* Figures:
*   ipd_na     supply current, mean from 8 to 10 us after EN fell
*   t_run_us   EN rising to run rising
* ipd_na is printed only if excp was high just before EN fell, so a wake-up that had not reached
* RUN by then gives no figure.
* The logic is co-simulated because a run with the routed netlist at transistor level had not
* finished after 24 minutes at tt. Behind the open header it adds nothing measurable in power-down
* (pd at fast gave 162.3 nA with either).
.include ../cells/gurmic_afe.sp
.include bridge.inc
.include gain_trim.inc
.include ctrl.inc

* ---- stimulus ------------------------------------------------------------------------------------
.param ten = 1u
.param tclkstop = 21.1u
.param tcar = 21.5u
.param tfall = 23u

vdd vdd 0 {vdd}
* drivers, 2 ns edges through 1 kOhm
ven en0 0 pwl(0 0 {ten} 0 {ten+2n} {vdd} {tfall} {vdd} {tfall+2n} 0)
ren en0 en 1k
vclk clkr 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
bclk clk0 0 v = v(clkr) * (time < tclkstop ? 1 : 0)
rclk clk0 clk 1k
* 200 kHz carrier, held high from its rise at tcar
vcar car0 0 pwl(0 0 1.5u 0 1.502u {vdd} 4u {vdd} 4.002u 0 6.5u 0 6.502u {vdd} 9u {vdd} 9.002u 0
+ 11.5u 0 11.502u {vdd} 14u {vdd} 14.002u 0 16.5u 0 16.502u {vdd} 19u {vdd} 19.002u 0
+ {tcar} 0 {tcar+2n} {vdd})
rcar car0 car 1k

* ---- channel -------------------------------------------------------------------------------------
xafe vdd 0 en car inp inn outp outn gtrim3 gtrim2 gtrim1 gtrim0 d5 d4 d3 d2 d1 d0
+ cal_l lclk_l run_l rdy_l cmp excp excn vddl rst_n rdy bbp bbn gurmic_afe
xbr excp excn inp inn 0 gurmic_bridge delta=10f
xadc bbp bbn 0 gurmic_adc
xctl clk en car cmp rst_n d5 d4 d3 d2 d1 d0 cal_l lclk_l run_l rdy_l vddl 0 gurmic_ctrl_cosim

.control
set num_threads=1
save i(vdd) v(vdd) v(xafe.run) v(excp)
* At the project's reltol of 1e-4 a step rejected just after the logic saw rst_n fall took ngspice
* behind the co-simulated logic's time, which the Icarus shim reports as an error (sf, 1.08 V).
option reltol=1e-5
tran 5n 33u 0 20n uic

* ---- figures -------------------------------------------------------------------------------------
meas tran trun when v(xafe.run)=0.5 rise=1
meas tran vsup find v(vdd) at=22.99u
meas tran vexcp find v(excp) at=22.99u
meas tran ipd_avg avg i(vdd) from=31u to=33u
let t_run_us = (trun - 1u) * 1e6
let ipd_na = -ipd_avg * 1e9
if vexcp > 0.5 * vsup
  print ipd_na t_run_us
else
  echo "pd_car: excp was low when EN fell, so the channel was not in RUN with the carrier high"
end
.endc
.end
