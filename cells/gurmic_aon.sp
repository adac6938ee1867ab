* ==================================================================================================
* gurmic_aon.sp  Always-on glue between the gated logic and the analog
* ==================================================================================================
* Every gate that sees a vddl-side input, which may float anywhere in power-down, has a device in
* series with it that en or rst_n holds off, so a floating input draws no crowbar current.
* Device rules for leakage at ff 85 C 1.32 V:
*   NMOS           L = 0.13 um, the kit's least leaky NMOS; W = 0.3 um leaks as 0.15 um
*   PMOS, off      L = 0.5 um, the least off current per on current
*   PMOS, on       L = 0.13 um, whose only cost is gate tunnelling
* Power-down state:
*   rsa 1  rsb 0  rsc 1  rst_n 0  rstb 1  x 0  d5 1  ea 1  eb 0  ec 1  excp 0  excn 1  dem 0  demb 1
.subckt gurmic_aon vdd vss en vddl car d5_l d4_l d3_l d2_l d1_l d0_l cal_l lclk_l run_l rdy_l
+ rst_n d5 d4 d3 d2 d1 d0 cal lclk run rdy excp excn dem demb

* ---- reset ---------------------------------------------------------------------------------------
* rst_n = en . vddl_up, released three gate delays after vddl crosses about half the supply
XRAP1 rsa  vddl vdd  vdd sg13_lv_pmos w=0.15u l=0.13u $ threshold 0.46 to 0.53 vdd
XRAP2 rsa  en   vdd  vdd sg13_lv_pmos w=0.15u l=0.13u
XRAN1 rsa  vddl ra1  vss sg13_lv_nmos w=0.3u  l=0.13u
XRAN2 ra1  en   ra2  vss sg13_lv_nmos w=0.3u  l=0.13u $ off at en = 0
XRAN3 ra2  en   vss  vss sg13_lv_nmos w=0.3u  l=0.13u
* delay, three stacked inverters
XRBP1 rb1  rsa  vdd  vdd sg13_lv_pmos w=0.3u  l=0.5u
XRBP2 rsb  rsa  rb1  vdd sg13_lv_pmos w=0.3u  l=0.5u
XRBN1 rsb  rsa  vss  vss sg13_lv_nmos w=0.3u  l=0.13u
XRCP1 rsc  rsb  vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u
XRCN1 rsc  rsb  rc1  vss sg13_lv_nmos w=0.3u  l=0.13u
XRCN2 rc1  rsb  vss  vss sg13_lv_nmos w=0.3u  l=0.13u
XRDP1 rd1  rsc  vdd  vdd sg13_lv_pmos w=0.6u  l=0.5u $ fan-out ~20 small gates
XRDP2 rst_n rsc rd1  vdd sg13_lv_pmos w=0.6u  l=0.5u
XRDN1 rst_n rsc vss  vss sg13_lv_nmos w=0.3u  l=0.13u
* rstb for the d5 clamp
XREP1 rstb rst_n vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
XREN1 rstb rst_n re1 vss sg13_lv_nmos w=0.3u  l=0.13u
XREN2 re1  rst_n vss vss sg13_lv_nmos w=0.3u  l=0.13u

* ---- clamps --------------------------------------------------------------------------------------
* x = x_l . rst_n, so the analog sees cal = lclk = run = rdy = 0 while the logic is unpowered;
* the stacked output PMOS still rise in 8 ns into 50 fF at slow
* cal
XCAP1 caln cal_l vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XCAP2 caln rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XCAN1 caln cal_l ca1 vss sg13_lv_nmos w=0.3u l=0.13u
XCAN2 ca1  rst_n ca2 vss sg13_lv_nmos w=0.3u l=0.13u
XCAN3 ca2  rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XCAP3 ca3  caln  vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XCAP4 cal  caln  ca3 vdd sg13_lv_pmos w=0.3u l=0.5u
XCAN4 cal  caln  vss vss sg13_lv_nmos w=0.3u l=0.13u

* lclk
XLKP1 lclkn lclk_l vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XLKP2 lclkn rst_n  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XLKN1 lclkn lclk_l lk1 vss sg13_lv_nmos w=0.3u l=0.13u
XLKN2 lk1   rst_n  lk2 vss sg13_lv_nmos w=0.3u l=0.13u
XLKN3 lk2   rst_n  vss vss sg13_lv_nmos w=0.3u l=0.13u
XLKP3 lk3   lclkn  vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XLKP4 lclk  lclkn  lk3 vdd sg13_lv_pmos w=0.3u l=0.5u
XLKN4 lclk  lclkn  vss vss sg13_lv_nmos w=0.3u l=0.13u

* run
XRUP1 runn run_l vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XRUP2 runn rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XRUN1 runn run_l ru1 vss sg13_lv_nmos w=0.3u l=0.13u
XRUN2 ru1  rst_n ru2 vss sg13_lv_nmos w=0.3u l=0.13u
XRUN3 ru2  rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XRUP3 ru3  runn  vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XRUP4 run  runn  ru3 vdd sg13_lv_pmos w=0.3u l=0.5u
XRUN4 run  runn  vss vss sg13_lv_nmos w=0.3u l=0.13u

* rdy
XRYP1 rdyn rdy_l vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XRYP2 rdyn rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XRYN1 rdyn rdy_l ry1 vss sg13_lv_nmos w=0.3u l=0.13u
XRYN2 ry1  rst_n ry2 vss sg13_lv_nmos w=0.3u l=0.13u
XRYN3 ry2  rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XRYP3 ry3  rdyn  vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XRYP4 rdy  rdyn  ry3 vdd sg13_lv_pmos w=0.3u l=0.5u
XRYN4 rdy  rdyn  vss vss sg13_lv_nmos w=0.3u l=0.13u

* d4
XD4P1 d4n d4_l  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XD4P2 d4n rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XD4N1 d4n d4_l  d41 vss sg13_lv_nmos w=0.3u l=0.13u
XD4N2 d41 rst_n d42 vss sg13_lv_nmos w=0.3u l=0.13u
XD4N3 d42 rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XD4P3 d43 d4n   vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XD4P4 d4  d4n   d43 vdd sg13_lv_pmos w=0.3u l=0.5u
XD4N4 d4  d4n   vss vss sg13_lv_nmos w=0.3u l=0.13u

* d3
XD3P1 d3n d3_l  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XD3P2 d3n rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XD3N1 d3n d3_l  d31 vss sg13_lv_nmos w=0.3u l=0.13u
XD3N2 d31 rst_n d32 vss sg13_lv_nmos w=0.3u l=0.13u
XD3N3 d32 rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XD3P3 d33 d3n   vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XD3P4 d3  d3n   d33 vdd sg13_lv_pmos w=0.3u l=0.5u
XD3N4 d3  d3n   vss vss sg13_lv_nmos w=0.3u l=0.13u

* d2
XD2P1 d2n d2_l  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XD2P2 d2n rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XD2N1 d2n d2_l  d21 vss sg13_lv_nmos w=0.3u l=0.13u
XD2N2 d21 rst_n d22 vss sg13_lv_nmos w=0.3u l=0.13u
XD2N3 d22 rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XD2P3 d23 d2n   vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XD2P4 d2  d2n   d23 vdd sg13_lv_pmos w=0.3u l=0.5u
XD2N4 d2  d2n   vss vss sg13_lv_nmos w=0.3u l=0.13u

* d1
XD1P1 d1n d1_l  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XD1P2 d1n rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XD1N1 d1n d1_l  d11 vss sg13_lv_nmos w=0.3u l=0.13u
XD1N2 d11 rst_n d12 vss sg13_lv_nmos w=0.3u l=0.13u
XD1N3 d12 rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XD1P3 d13 d1n   vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XD1P4 d1  d1n   d13 vdd sg13_lv_pmos w=0.3u l=0.5u
XD1N4 d1  d1n   vss vss sg13_lv_nmos w=0.3u l=0.13u

* d0
XD0P1 d0n d0_l  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XD0P2 d0n rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XD0N1 d0n d0_l  d01 vss sg13_lv_nmos w=0.3u l=0.13u
XD0N2 d01 rst_n d02 vss sg13_lv_nmos w=0.3u l=0.13u
XD0N3 d02 rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XD0P3 d03 d0n   vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XD0P4 d0  d0n   d03 vdd sg13_lv_pmos w=0.3u l=0.5u
XD0N4 d0  d0n   vss vss sg13_lv_nmos w=0.3u l=0.13u

* ---- d5 clamp ------------------------------------------------------------------------------------
* d5 = d5_l + !rst_n, so that the code rests at 32
XD5P1 d51 d5_l  d52 vdd sg13_lv_pmos w=0.3u l=0.5u
XD5P2 d52 rstb  d53 vdd sg13_lv_pmos w=0.3u l=0.5u
XD5P3 d53 rstb  vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XD5N1 d51 d5_l  vss vss sg13_lv_nmos w=0.3u l=0.13u
XD5N2 d51 rstb  vss vss sg13_lv_nmos w=0.3u l=0.13u
XD5P4 d5  d51   vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XD5N3 d5  d51   d54 vss sg13_lv_nmos w=0.3u l=0.13u
XD5N4 d54 d51   vss vss sg13_lv_nmos w=0.3u l=0.13u

* ---- bridge drivers ------------------------------------------------------------------------------
* excp and excn must cross together. Skew or unequal strength pulls both bridge arms the same way
* and kicks the input common mode (4 ns and 3:1 in the first drivers moved it ~0.15 V). Both come
* from ea = !(car . run) through equal final inverters, excn behind an inverter and excp behind a
* transmission gate of the same delay, with a cross-coupled pair aligning the two.
* pre-driver
XEAP1 ea   car  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XEAP2 ea   run  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XEAN1 ea   car  ea1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XEAN2 ea1  run  ea2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XEAN3 ea2  run  vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1

* excn side
XEBP1 eb   ea   vdd vdd sg13_lv_pmos w=6u   l=0.5u  ng=2 $ fast rise into the final gates
XEBN1 eb   ea   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* excp side, always-on transmission gate
XETN1 ea   vdd  ec  vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ delay matched to XEBP1, XEBN1
XETP1 ea   vss  ec  vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* cross-coupled pair, kept weak because 2u/0.6u latched it
* Its pull-downs are footed by run, so with run low nothing holds ec and ea down against XEAP2
* and power-down is reached whatever the level of car.
XEKP1 eb   ec   vdd vdd sg13_lv_pmos w=1u   l=0.5u  ng=1
XEKN1 eb   ec   ek1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XEKN3 ek1  run  vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 $ wide, so the keeper's strength in RUN is kept
XEKP2 ec   eb   vdd vdd sg13_lv_pmos w=1u   l=0.5u  ng=1
XEKN2 ec   eb   ek2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XEKN4 ek2  run  vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 $ matched to XEKN3

* final inverters, pull-up and pull-down ~0.7 kOhm alike
XENP1 excn eb   vdd vdd sg13_lv_pmos w=12u  l=0.5u  ng=4
XENN1 excn eb   en1 vss sg13_lv_nmos w=3u   l=0.13u ng=1
XENN2 en1  eb   vss vss sg13_lv_nmos w=3u   l=0.13u ng=1
XEPP1 excp ec   vdd vdd sg13_lv_pmos w=12u  l=0.5u  ng=4
XEPN1 excp ec   ep1 vss sg13_lv_nmos w=3u   l=0.13u ng=1
XEPN2 ep1  ec   vss vss sg13_lv_nmos w=3u   l=0.13u ng=1

* ---- demodulator drivers -------------------------------------------------------------------------
* A second final pair on eb and ec, so dem = car . run follows excp and demb follows excn through
* the same aligned pre-driver. Each adds about 1 um2 of gate to eb and ec alike, which leaves the
* bridge drivers' alignment as it was. The pull-up is stronger than the stacked pull-down, so dem
* and demb cross at 0.6 to 0.65 of the supply, inside the band where every demodulator gate is off
* (over 1 MOhm from 0.38 to 0.97 V at tt, 0.63 to 1.05 V at ff 85 C 1.32 V with V_CM at 0.89 V).
* A single 0.3u pull-down crossed at 0.42 V at fast and a 4u pull-up at 1.1 V at tt, both outside.
XDMP1 dem  ec   vdd vdd sg13_lv_pmos w=1.5u l=0.5u  ng=1 $ off in power-down
XDMN1 dem  ec   dm1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XDMN2 dm1  ec   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XDBP1 demb eb   vdd vdd sg13_lv_pmos w=1.5u l=0.5u  ng=1 $ matched to XDMP1
XDBN1 demb eb   db1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ stacked, off in power-down
XDBN2 db1  eb   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ---- wire loads, generated by benches/wire_loads.py: begin
cw_en         en         vss  16.51f $ 4 pins
cw_vddl       vddl       vss  11.01f $ 3 pins
cw_car        car        vss  11.01f $ 3 pins
cw_d5_l       d5_l       vss  11.01f $ 3 pins
cw_d4_l       d4_l       vss  11.01f $ 3 pins
cw_d3_l       d3_l       vss  11.01f $ 3 pins
cw_d2_l       d2_l       vss  11.01f $ 3 pins
cw_d1_l       d1_l       vss  11.01f $ 3 pins
cw_d0_l       d0_l       vss  11.01f $ 3 pins
cw_cal_l      cal_l      vss  11.01f $ 3 pins
cw_lclk_l     lclk_l     vss  11.01f $ 3 pins
cw_run_l      run_l      vss  11.01f $ 3 pins
cw_rdy_l      rdy_l      vss  11.01f $ 3 pins
cw_rst_n      rst_n      vss 176.12f $ 33 pins
cw_d5         d5         vss  11.01f $ 3 pins
cw_d4         d4         vss  11.01f $ 3 pins
cw_d3         d3         vss  11.01f $ 3 pins
cw_d2         d2         vss  11.01f $ 3 pins
cw_d1         d1         vss  11.01f $ 3 pins
cw_d0         d0         vss  11.01f $ 3 pins
cw_cal        cal        vss  11.01f $ 3 pins
cw_lclk       lclk       vss  11.01f $ 3 pins
cw_run        run        vss  38.53f $ 8 pins
cw_rdy        rdy        vss  11.01f $ 3 pins
cw_excp       excp       vss  11.01f $ 3 pins
cw_excn       excn       vss  11.01f $ 3 pins
cw_dem        dem        vss  11.01f $ 3 pins
cw_demb       demb       vss  11.01f $ 3 pins
cw_rsa        rsa        vss  27.52f $ 6 pins
cw_ra1        ra1        vss   5.50f $ 2 pins
cw_ra2        ra2        vss   5.50f $ 2 pins
cw_rb1        rb1        vss   5.50f $ 2 pins
cw_rsb        rsb        vss  22.01f $ 5 pins
cw_rsc        rsc        vss  22.01f $ 5 pins
cw_rc1        rc1        vss   5.50f $ 2 pins
cw_rd1        rd1        vss   5.50f $ 2 pins
cw_rstb       rstb       vss  22.01f $ 5 pins
cw_re1        re1        vss   5.50f $ 2 pins
cw_caln       caln       vss  27.52f $ 6 pins
cw_ca1        ca1        vss   5.50f $ 2 pins
cw_ca2        ca2        vss   5.50f $ 2 pins
cw_ca3        ca3        vss   5.50f $ 2 pins
cw_lclkn      lclkn      vss  27.52f $ 6 pins
cw_lk1        lk1        vss   5.50f $ 2 pins
cw_lk2        lk2        vss   5.50f $ 2 pins
cw_lk3        lk3        vss   5.50f $ 2 pins
cw_runn       runn       vss  27.52f $ 6 pins
cw_ru1        ru1        vss   5.50f $ 2 pins
cw_ru2        ru2        vss   5.50f $ 2 pins
cw_ru3        ru3        vss   5.50f $ 2 pins
cw_rdyn       rdyn       vss  27.52f $ 6 pins
cw_ry1        ry1        vss   5.50f $ 2 pins
cw_ry2        ry2        vss   5.50f $ 2 pins
cw_ry3        ry3        vss   5.50f $ 2 pins
cw_d4n        d4n        vss  27.52f $ 6 pins
cw_d41        d41        vss   5.50f $ 2 pins
cw_d42        d42        vss   5.50f $ 2 pins
cw_d43        d43        vss   5.50f $ 2 pins
cw_d3n        d3n        vss  27.52f $ 6 pins
cw_d31        d31        vss   5.50f $ 2 pins
cw_d32        d32        vss   5.50f $ 2 pins
cw_d33        d33        vss   5.50f $ 2 pins
cw_d2n        d2n        vss  27.52f $ 6 pins
cw_d21        d21        vss   5.50f $ 2 pins
cw_d22        d22        vss   5.50f $ 2 pins
cw_d23        d23        vss   5.50f $ 2 pins
cw_d1n        d1n        vss  27.52f $ 6 pins
cw_d11        d11        vss   5.50f $ 2 pins
cw_d12        d12        vss   5.50f $ 2 pins
cw_d13        d13        vss   5.50f $ 2 pins
cw_d0n        d0n        vss  27.52f $ 6 pins
cw_d01        d01        vss   5.50f $ 2 pins
cw_d02        d02        vss   5.50f $ 2 pins
cw_d03        d03        vss   5.50f $ 2 pins
cw_d51        d51        vss  27.52f $ 6 pins
cw_d52        d52        vss   5.50f $ 2 pins
cw_d53        d53        vss   5.50f $ 2 pins
cw_d54        d54        vss   5.50f $ 2 pins
cw_ea         ea         vss  33.02f $ 7 pins
cw_ea1        ea1        vss   5.50f $ 2 pins
cw_ea2        ea2        vss   5.50f $ 2 pins
cw_eb         eb         vss  60.54f $ 12 pins
cw_ec         ec         vss  60.54f $ 12 pins
cw_ek1        ek1        vss   5.50f $ 2 pins
cw_ek2        ek2        vss   5.50f $ 2 pins
cw_en1        en1        vss   5.50f $ 2 pins
cw_ep1        ep1        vss   5.50f $ 2 pins
cw_dm1        dm1        vss   5.50f $ 2 pins
cw_db1        db1        vss   5.50f $ 2 pins
* ---- wire loads: end
.ends gurmic_aon
