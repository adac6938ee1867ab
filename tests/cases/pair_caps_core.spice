* pair_caps_core.spice  Hand-written extraction in Magic's form, for test_pair_caps.py
.subckt other inp inn
Cw0 inp inn 100f
.ends other

.subckt gurmic_tia inp inn outp outn vdd vss
X0 inp n_a1 vss rhigh l=10u w=0.5u
X1 n_a1 n_a2 vss rhigh l=10u w=0.5u
X2 n_a2 outn vss rhigh l=10u w=0.5u
X3 inn n_b1 vss rhigh l=10u w=0.5u
X4 n_b2 n_b1 vss rhigh l=10u w=0.5u
X5 n_b2 outp vss rhigh l=10u w=0.5u
X6 outp inn vdd vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p
+ ps=2.38u w=2u l=1u
X7 vss vss vss rhigh l=10u w=0.5u
X8 outn outp cap_cmim l=10u w=10u
Rfloat0 net_3_2_1 0 1e15
Cw0 inp vss 10e-15
Cw1 inp inn 2e-15
Cw2 inn vss 9.5f
Cw3 outp vss 20e-15
Cw4 outn vss 1.5e-14
Cw5 outp outn 1e-15
C6 n_a1 vss 1.0f
C7 n_b1 vss 1.3f
C8 n_a2 vss 0.5f
C9 n_b2 vss 0.2f
C10 n_b2 n_a2 0.1f
.ends gurmic_tia
