* run at ss, 1.08 V, -20 C, res wcs, cap wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.param vdd=1.2
.include cells.spice
.subckt gurmic_tia_amp vdd vss inp inn outp outn
xm1a outn inp t1 vss sg13_lv_nmos w=40u l=0.5u ng=4
xm1b outp inn t1 vss sg13_lv_nmos w=40u l=0.5u ng=4
.ends gurmic_tia_amp
.subckt gurmic_load outp outn vss
c1 outp vss 0.5p
c2 outn vss 0.5p
.ends gurmic_load
vdd vdd 0 {vdd}
xbias vdd 0 en ib gurmic_bias
xtia vdd 0 inp inn outp outn
+ ib gurmic_tia
xload outp outn 0 gurmic_load
.control
* the deck's own analysis
ac dec 20 1k 100meg
.endc
.end
