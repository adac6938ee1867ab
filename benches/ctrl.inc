* gurmic_ctrl_cosim: the logic rtl/gurmic_ctrl.sv inside ngspice, through d_cosim and Icarus.
*
* Build the simulation first (the Makefile's build target does it):
*     iverilog -g2012 -o build/gurmic_ctrl.vvp rtl/gurmic_ctrl.sv
* $ROOT is the project's root (signoff replaces it; for a run by hand, write the path instead).
* Kit cells used here: sg13g2_buf_1 (signoff supplies them by name; for a run by hand include
* $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice).
*
* analog in -> adc_bridge -> d_cosim (Icarus) -> dac_bridge -> sg13g2_buf_1 on vddl -> analog out
* The bridges are the simulator's boundary between the event-driven logic and the circuit, not
* circuit elements: the analog side sees each output through a real kit buffer on the gated supply
* vddl, and the logic sees each input at a threshold of vdd/2.
* d_cosim's ports follow the module's: inputs clk en car cmp rst_n, outputs d[5:0] (MSB first),
* cal lclk run rdy.
* Parameter vdd must exist (signoff supplies it).
.subckt gurmic_ctrl_cosim clk en car cmp rst_n d5 d4 d3 d2 d1 d0 cal lclk run rdy vddl vss

* inputs: one threshold at vdd/2 (no band where the logic would see an unknown on a clock edge),
* 10 ps delay (the logic's input gates are far faster than the 1 ns edges that reach them)
.model gurmic_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ain [clk en car cmp rst_n] [lg_clk lg_en lg_car lg_cmp lg_rst_a] gurmic_ctrl_in

* power-up of the logic: in silicon every flip-flop powers up with rst_n already low, and the
* asynchronous reset holds it cleared as a level. Icarus clears a flip-flop only on an event
* (negedge rst_n or a clock edge), and its registers start unknown; with no clock edge before rst_n
* rises (EN just before a clock edge) they would stay unknown. So the simulator is given one falling
* edge of rst_n at 1 ns to stand for that level: rst_n seen = rst_n OR (t < 1 ns). Only this wrapper's
* own node vpor carries it; no net of the circuit is touched.
vpor vpor 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
apor [vpor] [lg_por] gurmic_ctrl_in
.model gurmic_ctrl_or d_or rise_delay=1p fall_delay=1p
aor [lg_rst_a lg_por] lg_rst_n gurmic_ctrl_or

* the logic: clock to output inside Icarus is zero; 100 ps stands for the flip-flops' clk-to-q
.model gurmic_ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/gurmic_ctrl.vvp"] delay=100p
actrl [lg_clk lg_en lg_car lg_cmp lg_rst_n]
+ [lg_d5 lg_d4 lg_d3 lg_d2 lg_d1 lg_d0 lg_cal lg_lclk lg_run lg_rdy] gurmic_ctrl_vlog

* outputs: 100 ps edges into the kit buffers (their own edges set what the analog sees)
.model gurmic_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=100p t_fall=100p
aout [lg_d5 lg_d4 lg_d3 lg_d2 lg_d1 lg_d0 lg_cal lg_lclk lg_run lg_rdy]
+ [in_d5 in_d4 in_d3 in_d2 in_d1 in_d0 in_cal in_lclk in_run in_rdy] gurmic_ctrl_out

* real drivers on the gated supply: what the routed logic's output cells would be
xbd5   d5   in_d5   vddl vss sg13g2_buf_1
xbd4   d4   in_d4   vddl vss sg13g2_buf_1
xbd3   d3   in_d3   vddl vss sg13g2_buf_1
xbd2   d2   in_d2   vddl vss sg13g2_buf_1
xbd1   d1   in_d1   vddl vss sg13g2_buf_1
xbd0   d0   in_d0   vddl vss sg13g2_buf_1
xbcal  cal  in_cal  vddl vss sg13g2_buf_1
xblclk lclk in_lclk vddl vss sg13g2_buf_1
xbrun  run  in_run  vddl vss sg13g2_buf_1
xbrdy  rdy  in_rdy  vddl vss sg13g2_buf_1
.ends gurmic_ctrl_cosim
