* The cells of bench op
* gurmic_bias
.subckt gurmic_bias vdd vss en ib
XINVN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends gurmic_bias
