Gurmic pd bench
* ==================================================================================================
* pd.sp  Power-down supply current, enable low
* ==================================================================================================
* The whole channel as in chan, with the logic at transistor level on vddl behind the header: its
* routed netlist of kit cells from the stock flow (build/gurmic_ctrl_routed.sp, written by make
* build from the flow's 6_final.v), with the flow's clock tree, port and repair buffers. The flow
* places fill cells only, which hold no devices. Every input of the logic is low: en, clk, car, cmp,
* and rst_n from the analog top.
.include ../cells/gurmic_afe.sp
.include bridge.inc
.include gain_trim.inc
.include ../build/gurmic_ctrl_routed.sp

* ---- fixture -------------------------------------------------------------------------------------
vdd  vdd  0 {vdd}
ven  en0  0 0
ren  en0  en  1k
vclk clk0 0 0
rclk clk0 clk 1k
vcar car0 0 0
rcar car0 car 1k

xafe vdd 0 en car inp inn outp outn gtrim3 gtrim2 gtrim1 gtrim0 d5 d4 d3 d2 d1 d0
+ cal_l lclk_l run_l rdy_l cmp excp excn vddl rst_n rdy bbp bbn gurmic_afe
xbr excp excn inp inn 0 gurmic_bridge delta=10f
xadc bbp bbn 0 gurmic_adc
xctl clk en car cmp rst_n d5 d4 d3 d2 d1 d0 cal_l lclk_l run_l rdy_l vddl 0 gurmic_ctrl

* ---- current from a transient --------------------------------------------------------------------
.control
tran 20n 20u
meas tran ipd_avg avg i(vdd) from=15u to=20u
let ipd_na = -ipd_avg * 1e9
print ipd_na
.endc
