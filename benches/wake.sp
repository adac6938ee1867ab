Gurmic wake bench
* ==================================================================================================
* wake.sp  Repeated wake-ups of the routed logic through the header
* ==================================================================================================
* The analog top with the logic as its routed netlist of kit cells on vddl, with the extracted wire
* capacitance (build/gurmic_ctrl_routed.sp, as in pd). EN rises at 1 us, falls at 5 us and rises
* again at 7 us, and the clock runs at 2 MHz from the start. At each EN rise the header charges vddl
* from zero, so the flip-flops power up in whatever state their devices favour. The always-on reset
* rst_n must hold them cleared until vddl is up, so that every wake-up starts in PRE (cal rises
* within 2 us, with d = 32) and none wakes in RUN.
* Figures:
*   bad_wakeups            wake-ups (of two) in which, within 3.5 us of EN, cal never rose, or d was
*                          not 32 when cal rose, or rdy or run rose (RUN needs 28 cycles after cal)
*   t_cal1_us, t_cal2_us   EN to cal rising, each wake-up
* Each control is judged where the analog receives it, after the always-on clamps (xafe.cal,
* xafe.run, rdy, xafe.d5 to xafe.d0). While vddl ramps and rst_n is still low, the routed logic's
* output buffers float near half the supply for about a nanosecond, which the clamps hide.
.include ../cells/gurmic_afe.sp
.include bridge.inc
.include gain_trim.inc
.include ../build/gurmic_ctrl_routed.sp

* ---- fixture -------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
ven en0 0 pwl(0 0 1u 0 1.002u {vdd} 5u {vdd} 5.002u 0 7u 0 7.002u {vdd})
ren en0 en 1k
* The 2 MHz clock (0.25 us delay, 2 ns edges) is a PWL with corners every 0.1 ns on its edges and a
* few around them, because ngspice starts the step after a corner at a tenth of the last one. With a
* plain pulse it stepped 1 ns into an edge, where Newton runs away in the kit's PSP model (which has
* no voltage limiting) and the run stops with "timestep too small".
vclk clk0 0 pwl(
+ 0n 0  0.1n {0.05*vdd}  0.2n {0.1*vdd}  0.3n {0.15*vdd}  0.4n {0.2*vdd}  0.5n {0.25*vdd}
+ 0.6n {0.3*vdd}  0.7n {0.35*vdd}  0.8n {0.4*vdd}  0.9n {0.45*vdd}  1n {0.5*vdd}  1.1n {0.55*vdd}
+ 1.2n {0.6*vdd}  1.3n {0.65*vdd}  1.4n {0.7*vdd}  1.5n {0.75*vdd}  1.6n {0.8*vdd}  1.7n {0.85*vdd}
+ 1.8n {0.9*vdd}  1.9n {0.95*vdd}  2n {vdd}
+ 2.25n {vdd}  2.5n {vdd}  3n {vdd}  4n {vdd}  6n {vdd}
+ 246n {vdd}  248n {vdd}  249n {vdd}  249.5n {vdd}  249.8n {vdd}
+ 250n {vdd}  250.1n {0.95*vdd}  250.2n {0.9*vdd}  250.3n {0.85*vdd}  250.4n {0.8*vdd}
+ 250.5n {0.75*vdd}  250.6n {0.7*vdd}  250.7n {0.65*vdd}  250.8n {0.6*vdd}  250.9n {0.55*vdd}
+ 251n {0.5*vdd}  251.1n {0.45*vdd}  251.2n {0.4*vdd}  251.3n {0.35*vdd}  251.4n {0.3*vdd}
+ 251.5n {0.25*vdd}  251.6n {0.2*vdd}  251.7n {0.15*vdd}  251.8n {0.1*vdd}  251.9n {0.05*vdd}
+ 252n 0
+ 252.25n 0  252.5n 0  253n 0  254n 0  256n 0
+ 496n 0  498n 0  499n 0  499.5n 0  499.8n 0  500n 0
+ ) r=0 td=0.25u
rclk clk0 clk 1k
vcar car0 0 0
rcar car0 car 1k

xafe vdd 0 en car inp inn outp outn gtrim3 gtrim2 gtrim1 gtrim0 d5 d4 d3 d2 d1 d0
+ cal_l lclk_l run_l rdy_l cmp excp excn vddl rst_n rdy bbp bbn gurmic_afe
xbr excp excn inp inn 0 gurmic_bridge delta=0
xadc bbp bbn 0 gurmic_adc
* top-level wiring into the logic, estimated because the top is not drawn
cwen en 0 5f
cwclk clk 0 5f
cwcar car 0 5f
cwcmp cmp 0 5f
cwrst rst_n 0 5f
xctl clk en car cmp rst_n d5 d4 d3 d2 d1 d0 cal_l lclk_l run_l rdy_l vddl 0 gurmic_ctrl

.control
save v(vdd) v(xafe.cal) v(xafe.run) v(rdy)
save v(xafe.d5) v(xafe.d4) v(xafe.d3) v(xafe.d2) v(xafe.d1) v(xafe.d0)
* The tighter truncation-error tolerance keeps the step short when rst_n releases the flip-flops,
* which no source marks.
option trtol=1
tran 5n 10.5u 0 10n uic

* ---- wake-ups and figures ------------------------------------------------------------------------
let half = 0.5 * v(vdd)
let code = 32*(v(xafe.d5) gt half) + 16*(v(xafe.d4) gt half) + 8*(v(xafe.d3) gt half)
let code = code + 4*(v(xafe.d2) gt half) + 2*(v(xafe.d1) gt half) + (v(xafe.d0) gt half)
let calx = v(xafe.cal) gt half
let runx = (v(xafe.run) gt half) + (v(rdy) gt half)
meas tran cal1 max calx from=1u to=4.5u
meas tran cal2 max calx from=7u to=10.5u
meas tran run1 max runx from=1u to=4.5u
meas tran run2 max runx from=7u to=10.5u
meas tran tc1 when calx=0.5 rise=1 from=1u
meas tran tc2 when calx=0.5 rise=1 from=7u
meas tran code1 find code at=tc1
meas tran code2 find code at=tc2
let bad1 = (cal1 lt 0.5) + (run1 gt 0.5) + (abs(code1 - 32) gt 0.5)
let bad2 = (cal2 lt 0.5) + (run2 gt 0.5) + (abs(code2 - 32) gt 0.5)
let bad_wakeups = (bad1 gt 0) + (bad2 gt 0)
let t_cal1_us = (tc1 - 1u) * 1e6
let t_cal2_us = (tc2 - 7u) * 1e6
print bad_wakeups t_cal1_us t_cal2_us
.endc
