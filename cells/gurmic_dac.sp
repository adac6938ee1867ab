* ==================================================================================================
* gurmic_dac.sp  6-bit current-steering offset-trim DAC
* ==================================================================================================
.subckt gurmic_dac vdd vss ib_dac d5 d4 d3 d2 d1 d0 l1p l1n

* ---- reference -----------------------------------------------------------------------------------
* MNT lifts ib_dac ~0.3 V above nd, so that MEN and MNR, gated from ib_dac, are well on
XMNT ib_dac ib_dac nd vss sg13_lv_nmos w=2u l=1u ng=1
* nine units as one diode, 0.111 uA a unit; the small unit area lets the DAC current settle within
* 1% in 1 us of en at every corner
XMND nd nd sref vss sg13_lv_nmos w=1.35u l=10u ng=9
* MNR: one of MEN's seven fingers, so the units keep the diode's V_GS exactly
XMNR sref ib_dac vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- unit sinks ----------------------------------------------------------------------------------
XMU5 x5 nd cs vss sg13_lv_nmos w=4.8u l=10u ng=32
XMU4 x4 nd cs vss sg13_lv_nmos w=2.4u l=10u ng=16
XMU3 x3 nd cs vss sg13_lv_nmos w=1.2u l=10u ng=8
XMU2 x2 nd cs vss sg13_lv_nmos w=0.6u l=10u ng=4
XMU1 x1 nd cs vss sg13_lv_nmos w=0.3u l=10u ng=2
XMU0 x0 nd cs vss sg13_lv_nmos w=0.15u l=10u ng=1

* ---- steering pairs ------------------------------------------------------------------------------
* All 63 units always flow, so the stage-1 common mode does not move with the code; d_i = 1 sinks
* from l1p and lowers V(outp) - V(outn). 0.3 um of switch a unit gives every bit the same V_GS,
* and the conducting switch cascodes its units.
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

* ---- complements ---------------------------------------------------------------------------------
* long PMOS and short NMOS leak least at 85 C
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

* ---- power-down ----------------------------------------------------------------------------------
* The long units leak ~1 nA each at ff 85 C with V_GS = 0, too much for 63 of them, so their
* common source opens through MEN. Its gate is ib_dac, which the bias pulls to vss at en = 0.
XMEN cs ib_dac vss vss sg13_lv_nmos w=3.5u l=0.13u ng=7
.ends gurmic_dac
