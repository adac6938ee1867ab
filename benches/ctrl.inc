* ==================================================================================================
* ctrl.inc  Control logic co-simulated in Icarus through d_cosim
* ==================================================================================================
* build/gurmic_ctrl.vvp must exist (make build). $ROOT is the project's root, which signoff fills
* in; a run by hand needs the path written out, and the kit's standard-cell SPICE for sg13g2_buf_1.
* The bridges are the simulator's boundary between the event-driven logic and the circuit. Each
* output reaches the analog through a real kit buffer on vddl, and each input is read at vdd/2.
.subckt gurmic_ctrl_cosim clk en car cmp rst_n d5 d4 d3 d2 d1 d0 cal lclk run rdy vddl vss

* ---- inputs --------------------------------------------------------------------------------------
* one threshold at vdd/2, so that the logic never sees an unknown on a clock edge
.model gurmic_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ain [clk en car cmp rst_n] [lg_clk lg_en lg_car lg_cmp lg_rst_a] gurmic_ctrl_in

* ---- power-up reset ------------------------------------------------------------------------------
* Icarus clears a flip-flop only on an event and starts its registers unknown, whereas silicon
* holds them cleared by the rst_n level. With no clock edge before rst_n rises they would stay
* unknown, so the logic sees rst_n OR (t < 1 ns), one falling edge on this wrapper's own node vpor.
vpor vpor 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
apor [vpor] [lg_por] gurmic_ctrl_in
.model gurmic_ctrl_or d_or rise_delay=1p fall_delay=1p
aor [lg_rst_a lg_por] lg_rst_n gurmic_ctrl_or

* ---- logic ---------------------------------------------------------------------------------------
* 100 ps stands for the flip-flops' clock-to-output, which is zero in Icarus
.model gurmic_ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/gurmic_ctrl.vvp"] delay=100p
actrl [lg_clk lg_en lg_car lg_cmp lg_rst_n]
+ [lg_d5 lg_d4 lg_d3 lg_d2 lg_d1 lg_d0 lg_cal lg_lclk lg_run lg_rdy] gurmic_ctrl_vlog

* ---- outputs -------------------------------------------------------------------------------------
* 100 ps edges into the kit buffers, whose own edges reach the analog
.model gurmic_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=100p t_fall=100p
aout [lg_d5 lg_d4 lg_d3 lg_d2 lg_d1 lg_d0 lg_cal lg_lclk lg_run lg_rdy]
+ [in_d5 in_d4 in_d3 in_d2 in_d1 in_d0 in_cal in_lclk in_run in_rdy] gurmic_ctrl_out

* output drivers on the gated supply, as the routed logic's would be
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
