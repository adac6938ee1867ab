* run at tt, 1.2 V, 27 C, sample 2
.param vdd=1.2
.include cells.spice
vdd vdd 0 {vdd}
xdut vdd 0 inp inn clk vdd q qb gurmic_latch
.end
