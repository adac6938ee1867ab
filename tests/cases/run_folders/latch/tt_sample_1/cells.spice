* The cells of bench latch
* gurmic_latch
.subckt gurmic_latch vdd vss inp inn clk rst_n q qb
xm1 x inp t vss sg13_lv_nmos w=2u l=0.5u
.ends gurmic_latch
