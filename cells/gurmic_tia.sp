* ==================================================================================================
* gurmic_tia.sp  Fully differential transimpedance core
* ==================================================================================================

.subckt gurmic_tia_fb in out vdd vss g3 g2 g1 g0

* ---- gain-trim complements -----------------------------------------------------------------------
* short NMOS and L = 0.5 um PMOS leak least
xmig0_n g0b g0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmig0_p g0b g0 vdd vdd sg13_lv_pmos w=1u l=0.5u
xmig1_n g1b g1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmig1_p g1b g1 vdd vdd sg13_lv_pmos w=1u l=0.5u
xmig2_n g2b g2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmig2_p g2b g2 vdd vdd sg13_lv_pmos w=1u l=0.5u
xmig3_n g3b g3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmig3_p g3b g3 vdd vdd sg13_lv_pmos w=1u l=0.5u

* ---- R_F and C_F, out to in ----------------------------------------------------------------------
* rhigh lengths count the model's squares at an effective width of w - 0.08 um (the r3_cmc card
* takes off 0.04 um twice), plus a head of 80e-6/w Ohm at each end of every instance.
* fixed part at the virtual-ground end: 8 x 71.15 squares, ~572 with the 12 instances' heads
xrf1 in f1 vss rhigh w=0.5u l=29.88u b=0
xrf2 f1 f2 vss rhigh w=0.5u l=29.88u b=0
xrf3 f2 f3 vss rhigh w=0.5u l=29.88u b=0
xrf4 f3 f4 vss rhigh w=0.5u l=29.88u b=0
xrf5 f4 f5 vss rhigh w=0.5u l=29.88u b=0
xrf6 f5 f6 vss rhigh w=0.5u l=29.88u b=0
xrf7 f6 f7 vss rhigh w=0.5u l=29.88u b=0
xrf8 f7 f8 vss rhigh w=0.5u l=29.88u b=0
* switched segments at the output end, g0..g3
xrs3 f8 s3 vss rhigh w=0.5u l=90.72u b=0 $ 216 squares, g3
xrs2 s3 s2 vss rhigh w=0.5u l=45.36u b=0 $ 108 squares, g2
xrs1 s2 s1 vss rhigh w=0.5u l=22.68u b=0 $ 54 squares, g1
xrs0 s1 out vss rhigh w=0.5u l=11.34u b=0 $ 27 squares, g0
* trim switches: R_on <= 3.3 kOhm at ss -20 C 1.08 V over 0.45 to 0.95 V, 6.4% of the g0 segment
xtn3 f8 g3 s3 vss sg13_lv_nmos w=4u l=0.5u
xtp3 f8 g3b s3 vdd sg13_lv_pmos w=8u l=0.5u
xtn2 s3 g2 s2 vss sg13_lv_nmos w=4u l=0.5u
xtp2 s3 g2b s2 vdd sg13_lv_pmos w=8u l=0.5u
xtn1 s2 g1 s1 vss sg13_lv_nmos w=4u l=0.5u
xtp1 s2 g1b s1 vdd sg13_lv_pmos w=8u l=0.5u
xtn0 s1 g0 out vss sg13_lv_nmos w=4u l=0.5u
xtp0 s1 g0b out vdd sg13_lv_pmos w=8u l=0.5u
xcf out in cap_cmim w=10u l=10u $ C_F 0.15 pF: 1.6 MHz, 60 deg at tt

.ends gurmic_tia_fb

.subckt gurmic_tia_amp vdd vss en inp inn outp outn cal l1p l1n ib_s1 ib_s2 ib_s3 ib_cm ib_ref vcm vcmfb vgl

* ---- control inverters ---------------------------------------------------------------------------
* short NMOS and L = 0.5 um PMOS leak least
xmien_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xmien_p enb en vdd vdd sg13_lv_pmos w=1u l=0.5u
xmica_n calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u
xmica_p calb cal vdd vdd sg13_lv_pmos w=1u l=0.5u

* ---- power-down ----------------------------------------------------------------------------------
* Every VDD-to-VSS branch has a series device that is off at en = 0, because a long NMOS at
* V_GS = 0 leaks ~23 nA/um at ff 85 C 1.32 V.
* header of the resistor branches, ~60 uA: 12 mV drop at tt, ~9 nA off at ff 85 C 1.32 V
xmhdr vddr enb vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4
* diode gates to vss at en = 0, small because no current reaches them
xmpd1 ib_s1 enb vss vss sg13_lv_nmos w=1u l=0.13u $ holds S1's mirror off
xmpd2 ib_s2 enb vss vss sg13_lv_nmos w=1u l=0.13u $ holds S2's mirror off
xmpd3 ib_s3 enb vss vss sg13_lv_nmos w=1u l=0.13u $ holds S3's mirror off
xmpd4 ib_cm enb vss vss sg13_lv_nmos w=1u l=0.13u $ holds the CMFB mirror off
xmpd5 ib_ref enb vss vss sg13_lv_nmos w=1u l=0.13u $ holds the replica mirrors off
xmpde vcmfb en vdd vdd sg13_lv_pmos w=1u l=0.13u $ S3 loads and CMFB diode off at en = 0

* ---- reference diodes, 1 uA each, 0.75 uA for S3 and the CMFB ------------------------------------
* Every mirror uses 2 um fingers at L = 1 um in the diode and its copies alike. A 1 um diode
* against 10 um fingers mirrored 1.9 times too much (narrow-width threshold shift).
xmd1 ib_s1 ib_s1 vss vss sg13_lv_nmos w=2u l=1u $ diode of the S1 tail (40 uA)
xmd2 ib_s2 ib_s2 vss vss sg13_lv_nmos w=2u l=1u $ diode of the S2 tail (10 uA)
xmd3 ib_s3 ib_s3 vss vss sg13_lv_nmos w=2u l=1u $ diode of the S3 tail (32 uA)
xmdc ib_cm ib_cm vss vss sg13_lv_nmos w=2u l=1u $ diode of the CMFB tail (8 uA)
xmdr ib_ref ib_ref vss vss sg13_lv_nmos w=2u l=1u $ unit of the replica sinks

* ---- S1 input pair, gain ~5 ----------------------------------------------------------------------
xm1t t1 ib_s1 vss vss sg13_lv_nmos w=70u l=1u ng=35 $ 40 uA tail, 35 fingers
* A current into inp and out of inn raises V(outp) - V(outn). The inp device drains into l1n,
* so a rise of l1p also raises V(outp) - V(outn).
* W*L = 20 um^2 for ~1.2 mV pair sigma; 0.5 uA/um, weak inversion, gm1 0.52 mS at 21 uA
xm1a l1n inp t1 vss sg13_lv_nmos w=40u l=0.5u ng=4 $ S1 pair, inp side
xm1b l1p inn t1 vss sg13_lv_nmos w=40u l=0.5u ng=4 $ S1 pair, inn side
* 21 uA + 2.8 uA of DAC at mid code into 13.2 kOhm: d1 ~0.31 V; W = 2 um for ~0.5 mV of mismatch
xr1a vddr l1n vss rhigh w=2u l=18.56u b=0 $ S1 load, inp side
xr1b vddr l1p vss rhigh w=2u l=18.56u b=0 $ S1 load, inn side

* ---- S2, gain ~5 ---------------------------------------------------------------------------------
xm2t t2 ib_s2 vss vss sg13_lv_nmos w=16u l=1u ng=8 $ 10 uA tail, 8 fingers
xm2a x2p l1n t2 vss sg13_lv_nmos w=4u l=0.5u ng=4 $ 1.25 uA/um for headroom, common centroid
xm2b x2n l1p t2 vss sg13_lv_nmos w=4u l=0.5u ng=4 $ matched to xm2a
* 81 kOhm at 5 uA: d2 ~0.405 V, 0.09 V above d1 to keep S2 saturated; gm2 0.1 mS sets f_T with C_M
xr2a vddr x2p vss rhigh w=1u l=54.69u b=0 $ S2 load
xr2b vddr x2n vss rhigh w=1u l=54.69u b=0 $ S2 load

* ---- S3 output stage -----------------------------------------------------------------------------
xm3t t3 ib_s3 vss vss sg13_lv_nmos w=74u l=1u ng=37 $ 32 uA tail, 37 fingers
* 3.2 uA/um in 1 um fingers, moderate inversion for headroom
xm3a outn x2p t3 vss sg13_lv_nmos w=5u l=0.5u ng=5
xm3b outp x2n t3 vss sg13_lv_nmos w=5u l=0.5u ng=5
* loads: 16 uA at 0.2 uA/um for a low V_SDsat, 4 x the CMFB diode; the kit's card holds to
* ~10 um a finger; L = 1 um leaks 10 nA a load off at ff 85 C
xmpa outn vgl vdd vdd sg13_lv_pmos w=80u l=1u ng=8
xmpb outp vgl vdd vdd sg13_lv_pmos w=80u l=1u ng=8
* Miller compensation, R_z near 1/gm3 against the RHP zero
xrza x2p za vss rhigh w=1u l=2.1u b=0 $ nulling resistor ~3.3 kOhm
xrzb x2n zb vss rhigh w=1u l=2.1u b=0 $ nulling resistor ~3.3 kOhm
* C_M ~1.55 pF a side in four 16 um units, since the generator draws at most 30 um a side
xcma1 za outn cap_cmim w=16u l=16u
xcma2 za outn cap_cmim w=16u l=16u
xcma3 za outn cap_cmim w=16u l=16u
xcma4 za outn cap_cmim w=16u l=16u
xcmb1 zb outp cap_cmim w=16u l=16u
xcmb2 zb outp cap_cmim w=16u l=16u
xcmb3 zb outp cap_cmim w=16u l=16u
xcmb4 zb outp cap_cmim w=16u l=16u

* ---- CMFB ----------------------------------------------------------------------------------------
* sense: 1 MOhm a side hardly loads the ~50 kOhm output; C_s bypasses it past the pair's gate pole
xrsa outp scm vss rhigh w=0.5u l=308.7u b=0
xrsb outn scm vss rhigh w=0.5u l=308.7u b=0
xcsa outp scm cap_cmim w=5.8u l=5.8u
xcsb outn scm cap_cmim w=5.8u l=5.8u
xmct tc ib_cm tcs vss sg13_lv_nmos w=18u l=1u ng=9 $ 8 uA tail, 9 fingers
* Footer on the tail, not a PMOS switch at vcmfb: that switch starved the CMFB at ss -20 C 1.08 V
* and latched the outputs low. It removes ~50 nA of leakage at ff 85 C and drops ~10 mV when on.
xmcf tcs en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ short channel, high threshold
* error pair, 4 uA each at 1 uA/um
xmc1 vdd scm tc vss sg13_lv_nmos w=4u l=1u ng=4 $ output CM, drain on vdd
xmc2 vcmfb vcm tc vss sg13_lv_nmos w=4u l=1u ng=4
xmpd vcmfb vcmfb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 $ diode, 1:4 to the S3 loads

* ---- V_CM ----------------------------------------------------------------------------------------
* V_CM sits between the S3 source level (VDD - d2 - V_GS3) and VDD, so S3 and its loads share the
* room that S2 leaves and do not move with the supply.
* replica of the S2 load, four in series at 1.3 uA: nr = VDD - d2
xrr0 vddr nr1 vss rhigh w=1u l=54.69u b=0
xrr1 nr1 nr2 vss rhigh w=1u l=54.69u b=0
xrr2 nr2 nr3 vss rhigh w=1u l=54.69u b=0
xrr3 nr3 nr vss rhigh w=1u l=54.69u b=0
xmrs1 nr ib_ref vss vss sg13_lv_nmos w=2u l=1u $ 1.3 uA
* one S3 finger at 2 uA against 3.2 uA in S3, the divider ratio taking up the difference
xmrep vddr nr ns vss sg13_lv_nmos w=1u l=0.5u ng=1
xmrs2 ns ib_ref vss vss sg13_lv_nmos w=6u l=1u ng=3 $ 2 uA replica + 1 uA divider
* divider k = 0.54 above ns keeps 50 mV of headroom in every stage at ff 85 C 1.08 V
xrda vddr vcm vss rhigh w=0.5u l=111.0u b=0 $ 360 kOhm
xrdb vcm ns vss rhigh w=0.5u l=135.84u b=0 $ 440 kOhm
xcvcm vcm vss cap_cmim w=14u l=14u $ ~0.3 pF on the 200 kOhm node

* ---- calibration ---------------------------------------------------------------------------------
xrpa inp cpa vss rhigh w=0.5u l=30.8u b=0 $ R_p 100 kOhm, DC gain ~11 in the search
xrpb inn cpb vss rhigh w=0.5u l=30.8u b=0
xcna cpa cal vcm vss sg13_lv_nmos w=1u l=0.5u $ switch at the V_CM end
xcpa cpa calb vcm vdd sg13_lv_pmos w=2u l=0.5u
xcnb cpb cal vcm vss sg13_lv_nmos w=1u l=0.5u
xcpb cpb calb vcm vdd sg13_lv_pmos w=2u l=0.5u

.ends gurmic_tia_amp

* ---- top -----------------------------------------------------------------------------------------
* The loop break points (fbp/outp, fbn/outn, vgl/vcmfb) are joined outside the cell, so the loop
* bench breaks each loop without touching the drawn core.
.subckt gurmic_tia vdd vss en inp inn outp outn fbp fbn cal g3 g2 g1 g0 l1p l1n ib_s1 ib_s2 ib_s3 ib_cm
+ ib_ref vcm vcmfb vgl
xamp vdd vss en inp inn outp outn cal l1p l1n ib_s1 ib_s2 ib_s3 ib_cm ib_ref vcm vcmfb vgl gurmic_tia_amp
xfba inp fbn vdd vss g3 g2 g1 g0 gurmic_tia_fb $ R_F, C_F from fbn (outn) to inp
xfbb inn fbp vdd vss g3 g2 g1 g0 gurmic_tia_fb $ R_F, C_F from fbp (outp) to inn
.ends gurmic_tia
