* gurmic_tia: fully differential transimpedance core of the Gurmic front end.
*
* Three cascaded NMOS differential pairs in shunt-shunt feedback through R_F = 1 MOhm of rhigh
* per side (R_F from outn to inp and from outp to inn), C_F across each R_F.
*   S1: NMOS pair, rhigh loads (drop d1), trim DAC in parallel on l1p/l1n        tail 40 uA
*   S2: NMOS pair, rhigh loads (drop d2)                                          tail 10 uA
*   S3: NMOS pair, PMOS loads driven by the CMFB; Miller C_M with an rhigh
*       nulling resistor from each S2 output to the S3 output that it drives      tail 40 uA
*       (S2 integrates into C_M: amplifier f_T = A1 * gm2 / (2 pi C_M))
*   CMFB: rhigh sense resistors with cap_cmim across them; NMOS pair error
*       amplifier whose diode PMOS load mirrors 1:4 into the S3 loads            tail 10 uA
*   V_CM: a replica of S2's load (four copies at 1.3 uA) and one finger of an S3 device give
*       the S3 source level V_S3 = VDD - d2 - V_GS3; an rhigh divider puts V_CM between V_S3
*       and VDD, so S3's V_DS and the PMOS loads' V_SD share the room that S2 and S3 leave
*       and do not move with the supply                                           4.6 uA
*   Measured at tt 1.2 V (op bench, real bias): core 106 uA (S1 42, S2 9.6, S3 40, CMFB 10,
*       V_CM 4.6); gains A1 ~5.0, A2 ~5.3, A3 ~17 (ideal 1 uA references, scratch run).
*   Gain trim: the output end of each R_F holds segments of 27, 54, 108 and 216 squares
*       (g0..g3), each shorted by a long-channel transmission gate when g_i = 1.
*   Calibration (cal = 1): each input tied to V_CM through R_p = 100 kOhm of rhigh and a
*       long-channel transmission gate at the V_CM end; R_F and C_F stay in the loop.
*   Power-down (en = 0): no reference current arrives and every diode gate is pulled to vss;
*       the CMFB gate is pulled to vdd (S3 loads off); a PMOS header cuts the rhigh loads and the
*       replica from vdd, and a short-channel NMOS footer cuts the CMFB pair (a long NMOS at
*       V_GS = 0 leaks ~23 nA/um at ff 85 C 1.32 V, so every VDD-to-VSS branch has a series
*       device that is off). The core draws ~45 nA at ff 85 C 1.32 V with en = 0 (op, schematic).
*
* Signs: a current into inp and out of inn raises V(outp) - V(outn). The S1 device driven by inp
* has its drain on l1n; a rise of l1p raises V(outp) - V(outn).
* rhigh lengths count the model's squares: effective width w - 0.08 um (the r3_cmc card takes
* weff = w - 0.04 um and xw = -0.04 um again), 0.42 um at W = 0.5 um, 0.92 um at W = 1 um,
* 1.92 um at W = 2 um; each instance adds a head resistance of 80e-6/w Ohm at each end.
*
* Ports (fixed interface):
*   vdd vss en inp inn outp outn fbp fbn cal g3 g2 g1 g0 l1p l1n ib_s1 ib_s2 ib_s3 ib_cm ib_ref
*   vcm vcmfb vgl
* Loop break points are port pairs that the analog top joins: fbp (output end of the R_F/C_F network
* into inn) to outp, fbn (into inp) to outn, and vgl (S3 load gates) to vcmfb (CMFB diode). So the
* loop bench breaks each loop outside the drawn cell and measures the extracted loops. vcm is the
* common-mode reference, brought out for the benches.

.subckt gurmic_tia_fb in out vdd vss g3 g2 g1 g0
* One side's feedback network: R_F from the amplifier output (out) to its input (in), C_F across it.
* gain-trim complements for this side's transmission gates (NMOS short channel, PMOS L = 0.5 um: least leakage)
xmig0_n g0b g0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ gain-trim complement, static
xmig0_p g0b g0 vdd vdd sg13_lv_pmos w=1u l=0.5u $ static
xmig1_n g1b g1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static
xmig1_p g1b g1 vdd vdd sg13_lv_pmos w=1u l=0.5u $ static
xmig2_n g2b g2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static
xmig2_p g2b g2 vdd vdd sg13_lv_pmos w=1u l=0.5u $ static
xmig3_n g3b g3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static
xmig3_p g3b g3 vdd vdd sg13_lv_pmos w=1u l=0.5u $ static
* ---- feedback: R_F and C_F, side a (out -> in) --------------------------------------------------
* fixed part at the virtual-ground end: 8 x 71.15 squares = 569 + 12 instances' heads ~572 squares
xrf1 in f1 vss rhigh w=0.5u l=29.88u b=0 $ R_F fixed 1/8
xrf2 f1 f2 vss rhigh w=0.5u l=29.88u b=0 $ R_F fixed 2/8
xrf3 f2 f3 vss rhigh w=0.5u l=29.88u b=0 $ R_F fixed 3/8
xrf4 f3 f4 vss rhigh w=0.5u l=29.88u b=0 $ R_F fixed 4/8
xrf5 f4 f5 vss rhigh w=0.5u l=29.88u b=0 $ R_F fixed 5/8
xrf6 f5 f6 vss rhigh w=0.5u l=29.88u b=0 $ R_F fixed 6/8
xrf7 f6 f7 vss rhigh w=0.5u l=29.88u b=0 $ R_F fixed 7/8
xrf8 f7 f8 vss rhigh w=0.5u l=29.88u b=0 $ R_F fixed 8/8
* switched segments at the output end
xrs3 f8 s3 vss rhigh w=0.5u l=90.72u b=0 $ 216 squares, g3
xrs2 s3 s2 vss rhigh w=0.5u l=45.36u b=0 $ 108 squares, g2
xrs1 s2 s1 vss rhigh w=0.5u l=22.68u b=0 $ 54 squares, g1
xrs0 s1 out vss rhigh w=0.5u l=11.34u b=0 $ 27 squares, g0
* transmission gates: R_on <= 3.3 kOhm at ss -20 C 1.08 V over 0.45..0.95 V (scratch run), 6.4% of
* the g0 segment (51 kOhm at wcs -20 C); long channel (L = 0.5 um), both devices for the full range
xtn3 f8 g3 s3 vss sg13_lv_nmos w=4u l=0.5u $ g3 switch, n side
xtp3 f8 g3b s3 vdd sg13_lv_pmos w=8u l=0.5u $ g3 switch, p side
xtn2 s3 g2 s2 vss sg13_lv_nmos w=4u l=0.5u $ g2 switch, n side
xtp2 s3 g2b s2 vdd sg13_lv_pmos w=8u l=0.5u $ g2 switch, p side
xtn1 s2 g1 s1 vss sg13_lv_nmos w=4u l=0.5u $ g1 switch, n side
xtp1 s2 g1b s1 vdd sg13_lv_pmos w=8u l=0.5u $ g1 switch, p side
xtn0 s1 g0 out vss sg13_lv_nmos w=4u l=0.5u $ g0 switch, n side
xtp0 s1 g0b out vdd sg13_lv_pmos w=8u l=0.5u $ g0 switch, p side
xcf out in cap_cmim w=10u l=10u $ C_F 0.15 pF: 1.6 MHz bandwidth, 60 deg loop margin at tt (ac, loop)

.ends gurmic_tia_fb

.subckt gurmic_tia_amp vdd vss en inp inn outp outn cal l1p l1n ib_s1 ib_s2 ib_s3 ib_cm ib_ref vcm vcmfb vgl
* The amplifier without its feedback networks.

* ---- control inverters (full-swing logic in; the complements are made here) -----------------
* inverters: short-channel NMOS (high threshold) and L = 0.5 um PMOS, the least leakage in power-down
xmien_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u $ enb = !en, static
xmien_p enb en vdd vdd sg13_lv_pmos w=1u l=0.5u $ enb = !en, static
xmica_n calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u $ calb = !cal
xmica_p calb cal vdd vdd sg13_lv_pmos w=1u l=0.5u $ calb = !cal

* ---- power-down --------------------------------------------------------------------------------
* header of the resistor branches (S1 and S2 loads, replica, divider), ~60 uA at tt:
* W = 40 um at L = 0.5 um: 12 mV of drop at tt (a common-mode shift of every node it feeds, V_CM too);
* 10 um fingers; leaks ~9 nA at ff 85 C 1.32 V when off
xmhdr vddr enb vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 $ header, on at en = 1
* diode gates to vss at en = 0 (small: they only hold a gate that no current reaches)
xmpd1 ib_s1 enb vss vss sg13_lv_nmos w=1u l=0.13u $ holds S1's mirror off
xmpd2 ib_s2 enb vss vss sg13_lv_nmos w=1u l=0.13u $ holds S2's mirror off
xmpd3 ib_s3 enb vss vss sg13_lv_nmos w=1u l=0.13u $ holds S3's mirror off
xmpd4 ib_cm enb vss vss sg13_lv_nmos w=1u l=0.13u $ holds the CMFB mirror off
xmpd5 ib_ref enb vss vss sg13_lv_nmos w=1u l=0.13u $ holds the replica mirrors off
xmpde vcmfb en vdd vdd sg13_lv_pmos w=1u l=0.13u $ S3 loads and CMFB diode off at en = 0

* ---- reference diodes: 1 uA from gurmic_bias into each ---------------------------------------
* every mirror at L = 1 um, 0.5 uA/um, in 2 um fingers (the same finger width in the diode and its
* copies: a 1 um diode against 10 um fingers mirrored 1.9 x too much, narrow-width threshold shift)
xmd1 ib_s1 ib_s1 vss vss sg13_lv_nmos w=2u l=1u $ diode of the S1 tail (40 uA)
xmd2 ib_s2 ib_s2 vss vss sg13_lv_nmos w=2u l=1u $ diode of the S2 tail (10 uA)
xmd3 ib_s3 ib_s3 vss vss sg13_lv_nmos w=2u l=1u $ diode of the S3 tail (40 uA)
xmdc ib_cm ib_cm vss vss sg13_lv_nmos w=2u l=1u $ diode of the CMFB tail (10 uA)
xmdr ib_ref ib_ref vss vss sg13_lv_nmos w=2u l=1u $ unit of the replica sinks

* ---- S1: input pair, gain ~5 ----------------------------------------------------------------------
xm1t t1 ib_s1 vss vss sg13_lv_nmos w=70u l=1u ng=35 $ 40 uA tail: 35 fingers, each 1.15 uA at V_DS ~0.44 V (gds)
* W*L = 20 um^2 a device (kit 3.9 mV*um: pair sigma ~1.2 mV, estimated); 0.5 uA/um: weak inversion,
* gm/Id ~25 (gm1 0.52 mS at 21 uA)
xm1a l1n inp t1 vss sg13_lv_nmos w=40u l=0.5u ng=4 $ S1 pair, inp side
xm1b l1p inn t1 vss sg13_lv_nmos w=40u l=0.5u ng=4 $ S1 pair, inn side
* loads carry 20 uA + 3.5 uA of DAC at mid code; 13.2 kOhm = 9.67 squares + heads -> d1 ~0.31 V;
* W = 2 um for area (rhigh local mismatch 5%/sqrt(area): 36 um^2 -> ~0.5 mV input-referred, estimated)
xr1a vddr l1n vss rhigh w=2u l=18.56u b=0 $ S1 load, inp side
xr1b vddr l1p vss rhigh w=2u l=18.56u b=0 $ S1 load, inn side

* ---- S2: gain ~5 --------------------------------------------------------------------------------
xm2t t2 ib_s2 vss vss sg13_lv_nmos w=16u l=1u ng=8 $ 10 uA tail: 8 fingers, each 1.25 uA at V_DS ~0.5 V
xm2a x2p l1n t2 vss sg13_lv_nmos w=4u l=0.5u ng=2 $ 1.25 uA/um: V_GS2 - V_DSsat kept up for headroom; two 2 um fingers, ABBA
xm2b x2n l1p t2 vss sg13_lv_nmos w=4u l=0.5u ng=2 $ matched to xm2a
* 81 kOhm = 59.4 squares + heads at 5 uA -> d2 ~0.405 V (d2 - d1 ~0.09 V keeps S2 in saturation);
* S2 at 5 uA a side: gm2 0.1 mS, so C_M is 1.55 pF for f_T = A1*gm2/(2 pi C_M) ~50 MHz
xr2a vddr x2p vss rhigh w=1u l=54.69u b=0 $ S2 load
xr2b vddr x2n vss rhigh w=1u l=54.69u b=0 $ S2 load

* ---- S3: output stage, PMOS loads from the CMFB ---------------------------------------------
xm3t t3 ib_s3 vss vss sg13_lv_nmos w=74u l=1u ng=37 $ 40 uA tail: 37 fingers, each 1.08 uA at V_DS ~0.3 V
* 4 uA/um at L = 0.5 um in 1 um fingers: moderate inversion, V_GS3 kept up for headroom (gm3 0.27 mS)
xm3a outn x2p t3 vss sg13_lv_nmos w=5u l=0.5u ng=5 $ S3, drives outn
xm3b outp x2n t3 vss sg13_lv_nmos w=5u l=0.5u ng=5 $ S3, drives outp
* 20 uA each at 0.25 uA/um: low V_SDsat (37 uA at fast), 4 x the CMFB diode; 10 um fingers (the
* kit's card is valid to ~10-15 um a finger); L = 1 um leaks 10 nA a load in power-down at ff 85 C
xmpa outn vgl vdd vdd sg13_lv_pmos w=80u l=1u ng=8 $ S3 load
xmpb outp vgl vdd vdd sg13_lv_pmos w=80u l=1u ng=8 $ S3 load
* Miller compensation: S2 integrates into C_M; R_z ~1/gm3 (3.6 kOhm) cancels the RHP zero
xrza x2p za vss rhigh w=1u l=2.1u b=0 $ nulling resistor ~3.3 kOhm
xrzb x2n zb vss rhigh w=1u l=2.1u b=0 $ nulling resistor ~3.3 kOhm
* C_M ~1.55 pF a side as four 16 um units (the generator draws at most 30 um a side)
xcma1 za outn cap_cmim w=16u l=16u $ C_M unit
xcma2 za outn cap_cmim w=16u l=16u $ C_M unit
xcma3 za outn cap_cmim w=16u l=16u $ C_M unit
xcma4 za outn cap_cmim w=16u l=16u $ C_M unit
xcmb1 zb outp cap_cmim w=16u l=16u $ C_M unit
xcmb2 zb outp cap_cmim w=16u l=16u $ C_M unit
xcmb3 zb outp cap_cmim w=16u l=16u $ C_M unit
xcmb4 zb outp cap_cmim w=16u l=16u $ C_M unit

* ---- CMFB --------------------------------------------------------------------------------------
* sense: 1 MOhm a side hardly loads the output (~50 kOhm); C_s bypasses it past the pair's gate pole
xrsa outp scm vss rhigh w=0.5u l=308.7u b=0 $ 1 MOhm sense resistor
xrsb outn scm vss rhigh w=0.5u l=308.7u b=0 $ 1 MOhm sense resistor
xcsa outp scm cap_cmim w=5.8u l=5.8u $ ~50 fF across the sense resistor
xcsb outn scm cap_cmim w=5.8u l=5.8u $ ~50 fF across the sense resistor
xmct tc ib_cm tcs vss sg13_lv_nmos w=18u l=1u ng=9 $ 10 uA tail: 9 fingers, each 1.1 uA
* footer: at en = 0 it cuts the path vdd - xmpde - vcmfb - xmc2 - xmct (~50 nA at ff 85 C without it);
* short channel for its high threshold; ~10 mV at en = 1 (a PMOS switch at vcmfb starved the CMFB
* at ss -20 C 1.08 V and latched the outputs low)
xmcf tcs en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ CMFB tail footer, on at en = 1
* pair: 5 uA each at 1.25 uA/um; output CM up -> xmc1 takes more -> diode less -> loads less
xmc1 vdd scm tc vss sg13_lv_nmos w=4u l=1u ng=2 $ senses the output common mode (drain on vdd: the footer cuts it)
xmc2 vcmfb vcm tc vss sg13_lv_nmos w=4u l=1u ng=2 $ reference side, matched to xmc1
xmpd vcmfb vcmfb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 $ diode, 1:4 to the S3 loads

* ---- V_CM ----------------------------------------------------------------------------------------
* replica of S2's load: four copies of xr2a in series at 1.3 uA (the sink sits at V_DS ~0.6 V)
* -> 5.2 uA x 81 kOhm: nr = VDD - d2
xrr0 vddr nr1 vss rhigh w=1u l=54.69u b=0 $ copy of the S2 load
xrr1 nr1 nr2 vss rhigh w=1u l=54.69u b=0 $ copy
xrr2 nr2 nr3 vss rhigh w=1u l=54.69u b=0 $ copy
xrr3 nr3 nr vss rhigh w=1u l=54.69u b=0 $ copy
xmrs1 nr ib_ref vss vss sg13_lv_nmos w=2u l=1u $ 1.3 uA: one finger of the diode
* one finger of S3 at 2 uA (S3 runs 4 uA a finger; the divider ratio takes up the difference):
* its source ns = VDD - d2 - V_GS3, body effect alike
xmrep vddr nr ns vss sg13_lv_nmos w=1u l=0.5u ng=1 $ one finger of an S3 device
xmrs2 ns ib_ref vss vss sg13_lv_nmos w=6u l=1u ng=3 $ 3 uA: 2 uA replica + 1 uA divider
* divider VDD .. ns: V_CM = ns + k (VDD - ns), k = 0.54: S3's V_DS against the PMOS loads' V_SD,
* set so that S1, S2, S3 and the loads keep >= 50 mV at ff 85 C 1.08 V (op bench); 800 kOhm, ~1 uA
xrda vddr vcm vss rhigh w=0.5u l=111.0u b=0 $ upper part of the divider, 360 kOhm
xrdb vcm ns vss rhigh w=0.5u l=135.84u b=0 $ lower part of the divider, 440 kOhm
xcvcm vcm vss cap_cmim w=14u l=14u $ ~0.3 pF: filters the 200 kOhm V_CM node

* ---- calibration: R_p = 100 kOhm from each input to V_CM, switch at the V_CM end ----------------
xrpa inp cpa vss rhigh w=0.5u l=30.8u b=0 $ R_p: DC gain 1 + R_F/R_p ~11 during the search
xrpb inn cpb vss rhigh w=0.5u l=30.8u b=0 $ R_p, side b
xcna cpa cal vcm vss sg13_lv_nmos w=1u l=0.5u $ cal switch, n side (R_on << R_p)
xcpa cpa calb vcm vdd sg13_lv_pmos w=2u l=0.5u $ cal switch, p side
xcnb cpb cal vcm vss sg13_lv_nmos w=1u l=0.5u $ cal switch, n side
xcpb cpb calb vcm vdd sg13_lv_pmos w=2u l=0.5u $ cal switch, p side

.ends gurmic_tia_amp

.subckt gurmic_tia vdd vss en inp inn outp outn fbp fbn cal g3 g2 g1 g0 l1p l1n ib_s1 ib_s2 ib_s3 ib_cm
+ ib_ref vcm vcmfb vgl
xamp vdd vss en inp inn outp outn cal l1p l1n ib_s1 ib_s2 ib_s3 ib_cm ib_ref vcm vcmfb vgl gurmic_tia_amp
xfba inp fbn vdd vss g3 g2 g1 g0 gurmic_tia_fb $ R_F, C_F from fbn (outn) to inp
xfbb inn fbp vdd vss g3 g2 g1 g0 gurmic_tia_fb $ R_F, C_F from fbp (outp) to inn
.ends gurmic_tia
