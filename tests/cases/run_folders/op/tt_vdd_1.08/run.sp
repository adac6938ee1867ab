* run at tt, 1.08 V, 27 C
.param vdd=1.08
.include cells.spice
.subckt gurmic_tia_amp vdd vss inp inn outp outn ib
xm1a outn inp t1 vss sg13_lv_nmos w=40u l=0.5u ng=4
xm1b outp inn t1 vss sg13_lv_nmos w=40u l=0.5u ng=4
.ends gurmic_tia_amp
.subckt gurmic_tia_fb in out vdd vss
xrf1 in out vss rhigh w=0.5u l=29.88u b=0
.ends gurmic_tia_fb
vdd vdd 0 {vdd}
xbias vdd 0 en ib gurmic_bias
* core from its schematic subcircuits, whose devices are read by name
xamp vdd 0 inp inn outp outn ib gurmic_tia_amp
xfba inp outn vdd 0 gurmic_tia_fb
xfbb inn outp vdd 0 gurmic_tia_fb
.end
