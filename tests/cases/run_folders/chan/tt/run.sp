* run at tt, 1.2 V, 27 C
.param vdd=1.2
.include cells.spice
.subckt gurmic_afe vdd vss en inp inn outp outn
xbias vdd vss en ib gurmic_bias
xtia vdd vss inp inn outp outn ib gurmic_tia
.ends gurmic_afe
vdd vdd 0 {vdd}
xafe vdd 0 en inp inn outp outn gurmic_afe
actl [ clk en ] [ d5 ] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["gurmic_ctrl"]
.end
