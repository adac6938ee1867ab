* gurmic_aon: always-on glue between the control logic (gated supply vddl) and the analog (vdd).
* Hand-written in sg13_lv MOS for low power-down leakage; the same logic as the kit-cell glue:
*  - rst_n = en . vddl_up, vddl_up a ratioed threshold on vddl near vdd/2, released three gate
*    delays after that threshold; rstb = !rst_n.
*  - clamps: x = x_l . rst_n for cal lclk run rdy d4..d0, d5 = d5_l + !rst_n; so while en = 0 or
*    vddl is low the analog sees cal = lclk = run = rdy = 0 and d = 32.
*  - bridge drivers: excp = run . car, excn = !(run . car), crossing together (excp = 0, excn = 1
*    outside RUN).
* Power-down (en = 0) state of every node, and what leaks there:
*    rsa 1  rsb 0  rsc 1  rst_n 0  rstb 1  xn 1  x 0  d5x 0  d5 1  ea 1  eb 0  ec 1  excn 1  excp 0
*  Every gate's off network is a stack of two or three off devices (the vddl-side input, which may
*  float anywhere, is never counted as off), except the big excp PMOS, which is one L = 0.5 um device.
*  Every gate that sees a vddl-side input (vddl, x_l) has in series with it a device that en or
*  rst_n holds off, so a floating input draws no crowbar current.
* Sizing rules (scratch ngspice runs of single devices, off at ff 85 C 1.32 V, on at ss -20 C 1.08 V):
*  - NMOS always L = 0.13 um: this kit's short NMOS leaks least (1.9 nA/um off, 13 nA/um at
*    L = 0.5 um). W = 0.3 um for the small gates: it leaks as a 0.15 um device (0.53 nA) and drives
*    1.35 times more. Two off in series leak 0.16 nA, three 0.10 nA (W = 0.15 um).
*  - PMOS that are OFF in power-down: L = 0.5 um, the least off current per on current
*    (Ioff/Ion 8.1e-3 at 0.5 um, 8.8e-3 at 0.3 um, 8.6e-3 at 1 um, 3.4e-2 at 0.13 um).
*  - PMOS that are ON in power-down: L = 0.13 um; their only cost is gate tunnelling, least per
*    drive at the short length.
*  - NMOS that are on in power-down (gate high) tunnel ~0.3 nA per um of W: kept small.
* Measured (scratch benches, 50 fF on each control, 2 kOhm + 2 pF on excp and excn):
*  - power-down, ff 85 C 1.32 V: 7.4 to 8.3 nA for the cell with vddl and every x_l at 0, vdd/2 or
*    vdd and car low or high (the kit-cell glue it replaces: 78 to 84 nA); 1.6 nA at tt 85 C 1.2 V,
*    0.35 nA at ss 85 C 1.08 V. Of the 7.4 nA, the first bridge drivers took ~5 nA; the matched
*    drivers below add 8.9 nA (16.3 nA for the cell, all inputs low).
*  - slow (ss, -20 C, 1.08 V): x_l to x 4.4 ns (rise, 8.0 ns 10-90%) and 0.6 ns (fall); d5 0.9 and
*    1.7 ns; run 5.1 ns.
*  - bridge drivers: skew between excp and excn at vdd/2 within 0.14 ns at slow, tt and fast (the
*    first drivers: 4.3 ns at slow); common mode of the two bridge nodes within -28 to +47 mV at the
*    edges (the first drivers: -111 to +33 mV); edges 10-90% at the 2 pF node 11.8 ns rise and
*    11.4 ns fall at slow.
*  - vddl threshold of rst_n (DC, en = 1): 0.46 to 0.53 of vdd over tt ss ff sf fs; rst_n follows
*    vddl's crossing of vdd/2 by 2.7 ns (tt) to 6.3 ns (slow) on a 200 ns ramp; falls 1.1 ns after en.
* Ports: en, car full-swing on vdd; vddl, d5_l..d0_l, cal_l, lclk_l, run_l, rdy_l from the vddl
*   domain (may float in power-down); rst_n to the logic and the latch; the rest to the analog.
.subckt gurmic_aon vdd vss en vddl car d5_l d4_l d3_l d2_l d1_l d0_l cal_l lclk_l run_l rdy_l
+ rst_n d5 d4 d3 d2 d1 d0 cal lclk run rdy excp excn

* ---- reset: rsa = !(vddl . en); the vddl threshold is set by one short PMOS against a
* three-NMOS stack (two of them en, off in power-down whatever vddl does)
XRAP1 rsa  vddl vdd  vdd sg13_lv_pmos w=0.15u l=0.13u $ vddl pull-up, ratioed against the stack: threshold 0.46 to 0.53 vdd
XRAP2 rsa  en   vdd  vdd sg13_lv_pmos w=0.15u l=0.13u $ holds rsa high at en = 0; on in power-down
XRAN1 rsa  vddl ra1  vss sg13_lv_nmos w=0.3u  l=0.13u $ vddl input, top of the stack
XRAN2 ra1  en   ra2  vss sg13_lv_nmos w=0.3u  l=0.13u $ en, off in power-down: no crowbar from a floating vddl
XRAN3 ra2  en   vss  vss sg13_lv_nmos w=0.3u  l=0.13u $ en again: two off devices even with vddl high
* delay: three stacked inverters (the kit glue's two inverters and its rst_n driver)
XRBP1 rb1  rsa  vdd  vdd sg13_lv_pmos w=0.3u  l=0.5u  $ rsb = 0 in power-down: two off PMOS in series
XRBP2 rsb  rsa  rb1  vdd sg13_lv_pmos w=0.3u  l=0.5u  $ second of the pair
XRBN1 rsb  rsa  vss  vss sg13_lv_nmos w=0.3u  l=0.13u $ on in power-down, small gate
XRCP1 rsc  rsb  vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u $ on in power-down
XRCN1 rsc  rsb  rc1  vss sg13_lv_nmos w=0.3u  l=0.13u $ rsc = 1 in power-down: two off NMOS in series
XRCN2 rc1  rsb  vss  vss sg13_lv_nmos w=0.3u  l=0.13u $ second of the pair
XRDP1 rd1  rsc  vdd  vdd sg13_lv_pmos w=0.6u  l=0.5u  $ rst_n pull-up (fan-out ~20 small gates): off pair in power-down
XRDP2 rst_n rsc rd1  vdd sg13_lv_pmos w=0.6u  l=0.5u  $ second of the pair
XRDN1 rst_n rsc vss  vss sg13_lv_nmos w=0.3u  l=0.13u $ holds rst_n low in power-down
* rstb = !rst_n, for the d5 clamp
XREP1 rstb rst_n vdd vdd sg13_lv_pmos w=0.3u  l=0.13u $ on in power-down
XREN1 rstb rst_n re1 vss sg13_lv_nmos w=0.3u  l=0.13u $ rstb = 1 in power-down: two off NMOS in series
XREN2 re1  rst_n vss vss sg13_lv_nmos w=0.3u  l=0.13u $ second of the pair

* ---- clamps x = x_l . rst_n: a NAND whose NMOS stack is x_l over two rst_n devices (two off
* devices whatever x_l does), then an inverter with two off PMOS in series in power-down.
* The inverter's stacked PMOS (0.3/0.5 twice) drives 50 fF with an 8 ns 10-90% rise at slow.
XCAP1 caln cal_l vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ NAND pull-up, x_l (on or floating in power-down)
XCAP2 caln rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ NAND pull-up, rst_n, on in power-down
XCAN1 caln cal_l ca1 vss sg13_lv_nmos w=0.3u l=0.13u $ x_l input, top of the stack
XCAN2 ca1  rst_n ca2 vss sg13_lv_nmos w=0.3u l=0.13u $ rst_n, off in power-down
XCAN3 ca2  rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ rst_n again: stack stays off with x_l high
XCAP3 ca3  caln  vdd vdd sg13_lv_pmos w=0.3u l=0.5u  $ output pull-up, off pair in power-down
XCAP4 cal  caln  ca3 vdd sg13_lv_pmos w=0.3u l=0.5u  $ second of the pair
XCAN4 cal  caln  vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds cal = 0 in power-down

XLKP1 lclkn lclk_l vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ NAND pull-up, x_l
XLKP2 lclkn rst_n  vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ NAND pull-up, rst_n
XLKN1 lclkn lclk_l lk1 vss sg13_lv_nmos w=0.3u l=0.13u $ x_l input
XLKN2 lk1   rst_n  lk2 vss sg13_lv_nmos w=0.3u l=0.13u $ rst_n, off in power-down
XLKN3 lk2   rst_n  vss vss sg13_lv_nmos w=0.3u l=0.13u $ rst_n again
XLKP3 lk3   lclkn  vdd vdd sg13_lv_pmos w=0.3u l=0.5u  $ output pull-up, off pair
XLKP4 lclk  lclkn  lk3 vdd sg13_lv_pmos w=0.3u l=0.5u  $ second of the pair
XLKN4 lclk  lclkn  vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds lclk = 0

XRUP1 runn run_l vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ NAND pull-up, x_l
XRUP2 runn rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ NAND pull-up, rst_n
XRUN1 runn run_l ru1 vss sg13_lv_nmos w=0.3u l=0.13u $ x_l input
XRUN2 ru1  rst_n ru2 vss sg13_lv_nmos w=0.3u l=0.13u $ rst_n, off in power-down
XRUN3 ru2  rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ rst_n again
XRUP3 ru3  runn  vdd vdd sg13_lv_pmos w=0.3u l=0.5u  $ output pull-up, off pair (run also drives the bridge NAND)
XRUP4 run  runn  ru3 vdd sg13_lv_pmos w=0.3u l=0.5u  $ second of the pair
XRUN4 run  runn  vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds run = 0

XRYP1 rdyn rdy_l vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ NAND pull-up, x_l
XRYP2 rdyn rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ NAND pull-up, rst_n
XRYN1 rdyn rdy_l ry1 vss sg13_lv_nmos w=0.3u l=0.13u $ x_l input
XRYN2 ry1  rst_n ry2 vss sg13_lv_nmos w=0.3u l=0.13u $ rst_n, off in power-down
XRYN3 ry2  rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ rst_n again
XRYP3 ry3  rdyn  vdd vdd sg13_lv_pmos w=0.3u l=0.5u  $ output pull-up, off pair
XRYP4 rdy  rdyn  ry3 vdd sg13_lv_pmos w=0.3u l=0.5u  $ second of the pair
XRYN4 rdy  rdyn  vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds rdy = 0

XD4P1 d4n d4_l  vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ NAND pull-up, x_l
XD4P2 d4n rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ NAND pull-up, rst_n
XD4N1 d4n d4_l  d41 vss sg13_lv_nmos w=0.3u l=0.13u $ x_l input
XD4N2 d41 rst_n d42 vss sg13_lv_nmos w=0.3u l=0.13u $ rst_n, off in power-down
XD4N3 d42 rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ rst_n again
XD4P3 d43 d4n   vdd vdd sg13_lv_pmos w=0.3u l=0.5u  $ output pull-up, off pair
XD4P4 d4  d4n   d43 vdd sg13_lv_pmos w=0.3u l=0.5u  $ second of the pair
XD4N4 d4  d4n   vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds d4 = 0

XD3P1 d3n d3_l  vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ NAND pull-up, x_l
XD3P2 d3n rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ NAND pull-up, rst_n
XD3N1 d3n d3_l  d31 vss sg13_lv_nmos w=0.3u l=0.13u $ x_l input
XD3N2 d31 rst_n d32 vss sg13_lv_nmos w=0.3u l=0.13u $ rst_n, off in power-down
XD3N3 d32 rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ rst_n again
XD3P3 d33 d3n   vdd vdd sg13_lv_pmos w=0.3u l=0.5u  $ output pull-up, off pair
XD3P4 d3  d3n   d33 vdd sg13_lv_pmos w=0.3u l=0.5u  $ second of the pair
XD3N4 d3  d3n   vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds d3 = 0

XD2P1 d2n d2_l  vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ NAND pull-up, x_l
XD2P2 d2n rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ NAND pull-up, rst_n
XD2N1 d2n d2_l  d21 vss sg13_lv_nmos w=0.3u l=0.13u $ x_l input
XD2N2 d21 rst_n d22 vss sg13_lv_nmos w=0.3u l=0.13u $ rst_n, off in power-down
XD2N3 d22 rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ rst_n again
XD2P3 d23 d2n   vdd vdd sg13_lv_pmos w=0.3u l=0.5u  $ output pull-up, off pair
XD2P4 d2  d2n   d23 vdd sg13_lv_pmos w=0.3u l=0.5u  $ second of the pair
XD2N4 d2  d2n   vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds d2 = 0

XD1P1 d1n d1_l  vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ NAND pull-up, x_l
XD1P2 d1n rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ NAND pull-up, rst_n
XD1N1 d1n d1_l  d11 vss sg13_lv_nmos w=0.3u l=0.13u $ x_l input
XD1N2 d11 rst_n d12 vss sg13_lv_nmos w=0.3u l=0.13u $ rst_n, off in power-down
XD1N3 d12 rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ rst_n again
XD1P3 d13 d1n   vdd vdd sg13_lv_pmos w=0.3u l=0.5u  $ output pull-up, off pair
XD1P4 d1  d1n   d13 vdd sg13_lv_pmos w=0.3u l=0.5u  $ second of the pair
XD1N4 d1  d1n   vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds d1 = 0

XD0P1 d0n d0_l  vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ NAND pull-up, x_l
XD0P2 d0n rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ NAND pull-up, rst_n
XD0N1 d0n d0_l  d01 vss sg13_lv_nmos w=0.3u l=0.13u $ x_l input
XD0N2 d01 rst_n d02 vss sg13_lv_nmos w=0.3u l=0.13u $ rst_n, off in power-down
XD0N3 d02 rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ rst_n again
XD0P3 d03 d0n   vdd vdd sg13_lv_pmos w=0.3u l=0.5u  $ output pull-up, off pair
XD0P4 d0  d0n   d03 vdd sg13_lv_pmos w=0.3u l=0.5u  $ second of the pair
XD0N4 d0  d0n   vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds d0 = 0

* ---- d5 = d5_l + !rst_n: d5x = !(d5_l + rstb) = !d5_l . rst_n (PMOS stack d5_l over two rstb
* devices), then an inverter with two off NMOS in series in power-down (d5 = 1 there)
XD5P1 d51 d5_l  d52 vdd sg13_lv_pmos w=0.3u l=0.5u  $ NOR pull-up, x_l (bottom of the stack)
XD5P2 d52 rstb  d53 vdd sg13_lv_pmos w=0.3u l=0.5u  $ rstb, off in power-down: no crowbar from a floating d5_l
XD5P3 d53 rstb  vdd vdd sg13_lv_pmos w=0.3u l=0.5u  $ rstb again: two off devices with d5_l low
XD5N1 d51 d5_l  vss vss sg13_lv_nmos w=0.3u l=0.13u $ NOR pull-down, x_l
XD5N2 d51 rstb  vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds d5x low in power-down
XD5P4 d5  d51   vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ output pull-up, on in power-down
XD5N3 d5  d51   d54 vss sg13_lv_nmos w=0.3u l=0.13u $ output pull-down, off pair in power-down
XD5N4 d54 d51   vss vss sg13_lv_nmos w=0.3u l=0.13u $ second of the pair

* ---- bridge drivers into 2 kOhm + 2 pF each
* excp and excn must move together: a skew, or a pull-up weaker than the opposite pull-down, pulls
* both bridge arms the same way and kicks the input common mode (the first drivers, 4 ns of skew
* and a 3:1 strength ratio, moved it by ~0.15 V). So the two outputs come from equal final
* inverters (pull-up and pull-down alike, ~0.7 kOhm), driven from the one node ea = !(car . run):
* excn through an inverter, excp through an always-on transmission gate whose delay matches that
* inverter's, with a cross-coupled pair that pulls both gate inputs through their crossing together.
* Pre-driver ea: car over two run NMOS (two off devices whatever car does in power-down).
XEAP1 ea   car  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ on in power-down (car low): gate leak only
XEAP2 ea   run  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ only the one-time exit from RUN
XEAN1 ea   car  ea1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ car input, top of the stack
XEAN2 ea1  run  ea2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ run, off in power-down
XEAN3 ea2  run  vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ run again

* excn side: eb = !ea
XEBP1 eb   ea   vdd vdd sg13_lv_pmos w=6u   l=0.5u  ng=2 $ off in power-down; fast rise into the final gates
XEBN1 eb   ea   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ on in power-down, small gate

* excp side: ec = ea through an always-on transmission gate
XETN1 ea   vdd  ec  vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ delay matched to XEBP1/XEBN1
XETP1 ea   vss  ec  vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ second half of the gate

* cross-coupled pair between eb and ec: aligns their crossing (2 u / 0.6 u latched the pair)
XEKP1 eb   ec   vdd vdd sg13_lv_pmos w=1u   l=0.5u  ng=1 $ eb = !ec
XEKN1 eb   ec   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ eb = !ec
XEKP2 ec   eb   vdd vdd sg13_lv_pmos w=1u   l=0.5u  ng=1 $ ec = !eb
XEKN2 ec   eb   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ ec = !eb

* final inverters, equal: 12 um / 0.5 um PMOS against two 3 um NMOS in series
XENP1 excn eb   vdd vdd sg13_lv_pmos w=12u  l=0.5u  ng=4 $ excn rise: on in power-down, gate leak only
XENN1 excn eb   en1 vss sg13_lv_nmos w=3u   l=0.13u ng=1 $ excn fall, stacked: off in power-down
XENN2 en1  eb   vss vss sg13_lv_nmos w=3u   l=0.13u ng=1 $ second of the stack
XEPP1 excp ec   vdd vdd sg13_lv_pmos w=12u  l=0.5u  ng=4 $ excp rise: off in power-down (3.4 nA at ff 85 C)
XEPN1 excp ec   ep1 vss sg13_lv_nmos w=3u   l=0.13u ng=1 $ excp fall: on in power-down, gate tunnelling
XEPN2 ep1  ec   vss vss sg13_lv_nmos w=3u   l=0.13u ng=1 $ second of the stack
.ends gurmic_aon
