* ==================================================================================================
* gurmic_bias.sp  PTAT beta-multiplier reference, seven current outputs
* ==================================================================================================
.subckt gurmic_bias vdd vss en ib_s1 ib_s2 ib_s3 ib_cm ib_dac ib_ref ib_lpf

* ---- enable inverter -----------------------------------------------------------------------------
* long PMOS and short NMOS leak least at 85 C
XINVP enb en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XINVN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ---- core ----------------------------------------------------------------------------------------
* I = n*U_T*ln(8)/R_B, 2 uA a branch. The front end's loads are rhigh too, so their drops track
* R_B over process and rise as PTAT with temperature.
* MN1: W/L = 20 at 2 uA, gm/Id = 28 /V; W*L = 20 um^2 for matching
XMN1 nb nb s1 vss sg13_lv_nmos w=20u l=1u ng=2
* MN2 is eight separate copies of MN1, each its own mismatch draw. Its drain needs the cascode MN4,
* because these weak-inversion devices gain ~0.9 /V of current with V_DS. Without it the core
* moved 8% from 1.08 to 1.32 V, with it 1%.
XMN2A n2 nb ns vss sg13_lv_nmos w=20u l=1u ng=2
XMN2B n2 nb ns vss sg13_lv_nmos w=20u l=1u ng=2
XMN2C n2 nb ns vss sg13_lv_nmos w=20u l=1u ng=2
XMN2D n2 nb ns vss sg13_lv_nmos w=20u l=1u ng=2
XMN2E n2 nb ns vss sg13_lv_nmos w=20u l=1u ng=2
XMN2F n2 nb ns vss sg13_lv_nmos w=20u l=1u ng=2
XMN2G n2 nb ns vss sg13_lv_nmos w=20u l=1u ng=2
XMN2H n2 nb ns vss sg13_lv_nmos w=20u l=1u ng=2
* MN4: cascode at MN2's density, its source near V_GS1
XMN4 pb nc n2 vss sg13_lv_nmos w=40u l=1u ng=4
* R_B: 62 mV over 2 uA, 31 kOhm; W = 2 um brings the core's sigma from 3.0% to 1.7%
XRB ns s2 vss rhigh w=2u l=44u b=0
* enable switches, equal in both branches so that their drops cancel; short channel, least leakage
XMSW1 s1 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMSW2 s2 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* MP1/MP2: two 1 uA units each; 3u/6u for 0.5% output matching. A 4u/8u unit loaded pb so much
* that start-up took 1.1 us at fast.
XMP1A nb pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1
XMP1B nb pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1
XMP2A pb pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1
XMP2B pb pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1

* ---- cascode bias --------------------------------------------------------------------------------
* MNCA: half of MN1 at half its current, V_GS = V_GS1
XMNCA na na vss vss sg13_lv_nmos w=10u l=1u ng=1
* MNCB at 1/8 of MN4's density adds n*U_T*ln(8), so MN2's V_DS follows MN1's at every corner
XMNCB nc nc na vss sg13_lv_nmos w=2.5u l=1u ng=1
XMO7 nc pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1

* ---- outputs -------------------------------------------------------------------------------------
* 1 uA units to S1, S2, the V_CM reference and the baseband filter. S3 and the CMFB get 0.75 uA together, so that their
* currents keep the 4:1 ratio of the S3 loads to the CMFB diode. A lower S3 current lowers V_GS3 and
* the tail's V_DSsat, which gives S3's tail its headroom at ss 85 C with bcs passives (31.5 mV at
* 1 uA). The DAC's 0.75 uA lowers the S1 load drop, which gives S1's pair its headroom at ff 85 C
* with wcs passives (42 mV at 1 uA).
XMO1 ib_s1 pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1
XMO2 ib_s2 pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1
XMO3 ib_s3 pb vdd vdd sg13_lv_pmos w=2.25u l=6u ng=1 $ 0.75 uA
XMO4 ib_cm pb vdd vdd sg13_lv_pmos w=2.25u l=6u ng=1 $ 0.75 uA
XMO5 ib_dac pb vdd vdd sg13_lv_pmos w=2.25u l=6u ng=1 $ 0.75 uA
XMO6 ib_ref pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1
XMO8 ib_lpf pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1

* ---- power-down clamps ---------------------------------------------------------------------------
* MPOFF: L = 0.5 um keeps its leakage into pb near 0.1 nA
XMPOFF pb en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMNOFF nb enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* outputs held at vss, so every receiving diode and the DAC's source switch stay off
XMDO1 ib_s1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDO2 ib_s2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDO3 ib_s3 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDO4 ib_cm enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDO5 ib_dac enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDO6 ib_ref enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDO8 ib_lpf enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ---- start-up ------------------------------------------------------------------------------------
* y compares an I/8 copy (MSEP) with MSR, a copy of MN1 over 16*R_B, so the start-up releases at
* half the final current whatever the corner. Below it y stays low and x = NOR(y, enb) pulls pb
* down through MSU/MSL.
XMSEP y pb vdd vdd sg13_lv_pmos w=0.75u l=6u ng=1
XMSR y nb sr vss sg13_lv_nmos w=20u l=1u ng=2
XRSR sr vss vss rhigh w=0.5u l=168u b=0
* y preset low at en = 0, so the start-up fires at every wake-up
XMYPD y enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* NOR(y, enb)
XNP1 xm enb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XNP2 x y xm vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XNN1 x y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XNN2 x enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* MSU short for 0.4 nA off at ff 85 C; MSL long and narrow limits the kick to 1.2 to 2.1 uA
XMSU pb x xs vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMSL xs x vss vss sg13_lv_nmos w=0.15u l=2u ng=1

* ---- wire loads, generated by benches/wire_loads.py: begin
cw_en         en         vss  27.52f $ 6 pins
cw_ib_s1      ib_s1      vss  11.01f $ 3 pins
cw_ib_s2      ib_s2      vss  11.01f $ 3 pins
cw_ib_s3      ib_s3      vss  11.01f $ 3 pins
cw_ib_cm      ib_cm      vss  11.01f $ 3 pins
cw_ib_dac     ib_dac     vss  11.01f $ 3 pins
cw_ib_ref     ib_ref     vss  11.01f $ 3 pins
cw_ib_lpf     ib_lpf     vss  11.01f $ 3 pins
cw_enb        enb        vss  66.04f $ 13 pins
cw_nb         nb         vss  71.55f $ 14 pins
cw_s1         s1         vss   5.50f $ 2 pins
cw_n2         n2         vss  44.03f $ 9 pins
cw_ns         ns         vss  44.03f $ 9 pins
cw_pb         pb         vss  93.56f $ 18 pins
cw_nc         nc         vss  16.51f $ 4 pins
cw_s2         s2         vss   5.50f $ 2 pins
cw_na         na         vss  11.01f $ 3 pins
cw_y          y          vss  22.01f $ 5 pins
cw_sr         sr         vss   5.50f $ 2 pins
cw_xm         xm         vss   5.50f $ 2 pins
cw_x          x          vss  22.01f $ 5 pins
cw_xs         xs         vss   5.50f $ 2 pins
* ---- wire loads: end
.ends gurmic_bias
