* The cells of bench ac
* gurmic_tia, extracted by Magic
.subckt gurmic_tia vdd vss inp inn outp outn ib
X0 vss ib xamp_t1 vss sg13_lv_nmos w=2u l=1u
X1 fbp inn cap_cmim l=10u w=10u
.ends gurmic_tia

* gurmic_bias
.subckt gurmic_bias vdd vss en ib
XINVN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends gurmic_bias
