* gurmic_dac: 6-bit binary current-steering offset-trim DAC on the stage-1 loads.
*
* ib_dac (1 uA from gurmic_bias) flows into MND, nine unit NMOS as one diode: a unit sinks 1/9 uA.
* Bit i has 2^i units (one device of 2^i fingers) and an NMOS pair that steers them: d_i = 1 sinks
* them from l1p, d_i = 0 from l1n. All 63 units always flow (7 uA), so the stage-1 common mode does
* not move with the code; a larger code lowers V(outp) - V(outn).
* The conducting switch (gate at vdd) also cascodes its units: their drains sit at vdd - V_GS(switch),
* 0.65 V at slow 1.08 V with l1 at vdd - 0.25 V, far above a unit's V_DSsat (0.16 V).
* Unit current (with gurmic_bias): 0.114 uA tt, 0.066 uA slow, 0.216 uA fast; DNL within +-0.55 LSB
* over 8 mismatch samples at tt.
*
* Power-down (ib_dac = 0): long NMOS leak ~1 nA a unit at 85 C with V_GS = 0 (ff), too much for 63
* units, so their common source cs goes to vss through MEN, whose gate is the ib_dac node itself:
* ~0.7 V while 1 uA flows through MNT and MND, at vss when gurmic_bias is off (it pulls its outputs
* down at en = 0). The diode's source switch MNR has the same gate and current density as MEN, so
* the units keep the diode's V_GS exactly.
*
* Ports: vdd vss ib_dac d5 d4 d3 d2 d1 d0 l1p l1n (d5 = MSB, full-swing vdd logic).
.subckt gurmic_dac vdd vss ib_dac d5 d4 d3 d2 d1 d0 l1p l1n

* ---- reference ----
* MNT: level shift, lifts ib_dac ~0.3 V above nd so that MEN and MNR (gates on ib_dac) are well on
XMNT ib_dac ib_dac nd vss sg13_lv_nmos w=2u l=1u ng=1
* MND: 9 units (W/L = 0.15u/10u each): 1 uA / 9 = 0.111 uA a unit, moderate inversion; unit
* W*L = 1.5 um^2 keeps the diode node's gate load small: the DAC current settles within 1% in
* <= 1 us of en at every corner (start bench)
XMND nd nd sref vss sg13_lv_nmos w=1.35u l=10u ng=9
* MNR: the diode's copy of MEN at 1/7 of its current (one of MEN's seven fingers)
XMNR sref ib_dac vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- unit sinks: bit i = 2^i units, gates on the diode, sources on cs ----
XMU5 x5 nd cs vss sg13_lv_nmos w=4.8u l=10u ng=32
XMU4 x4 nd cs vss sg13_lv_nmos w=2.4u l=10u ng=16
XMU3 x3 nd cs vss sg13_lv_nmos w=1.2u l=10u ng=8
XMU2 x2 nd cs vss sg13_lv_nmos w=0.6u l=10u ng=4
XMU1 x1 nd cs vss sg13_lv_nmos w=0.3u l=10u ng=2
XMU0 x0 nd cs vss sg13_lv_nmos w=0.15u l=10u ng=1

* ---- steering pairs: 0.3 um of switch a unit (same V_GS in every bit), L = 0.5 um ----
XSP5 l1p d5 x5 vss sg13_lv_nmos w=9.6u l=0.5u ng=32
XSN5 l1n d5b x5 vss sg13_lv_nmos w=9.6u l=0.5u ng=32
XSP4 l1p d4 x4 vss sg13_lv_nmos w=4.8u l=0.5u ng=16
XSN4 l1n d4b x4 vss sg13_lv_nmos w=4.8u l=0.5u ng=16
XSP3 l1p d3 x3 vss sg13_lv_nmos w=2.4u l=0.5u ng=8
XSN3 l1n d3b x3 vss sg13_lv_nmos w=2.4u l=0.5u ng=8
XSP2 l1p d2 x2 vss sg13_lv_nmos w=1.2u l=0.5u ng=4
XSN2 l1n d2b x2 vss sg13_lv_nmos w=1.2u l=0.5u ng=4
XSP1 l1p d1 x1 vss sg13_lv_nmos w=0.6u l=0.5u ng=2
XSN1 l1n d1b x1 vss sg13_lv_nmos w=0.6u l=0.5u ng=2
XSP0 l1p d0 x0 vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XSN0 l1n d0b x0 vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* ---- complements: own inverters on vdd ----
* minimum logic; long-L PMOS and short-L NMOS are the kit's low-leakage choices at 85 C
XI5P d5b d5 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XI5N d5b d5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI4P d4b d4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XI4N d4b d4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI3P d3b d3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XI3N d3b d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI2P d2b d2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XI2N d2b d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI1P d1b d1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XI1N d1b d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI0P d0b d0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XI0N d0b d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ---- power-down: the units' common source opens when no ib_dac flows ----
* MEN: gate on ib_dac (~0.7 V running, held at vss by gurmic_bias at en = 0); seven 0.5 um fingers,
* the same density as MNR so both drop the same V_DS; short channel for the least off current
XMEN cs ib_dac vss vss sg13_lv_nmos w=3.5u l=0.13u ng=7
.ends gurmic_dac
