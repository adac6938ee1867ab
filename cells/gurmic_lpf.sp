* ==================================================================================================
* gurmic_lpf.sp  Third-order baseband low-pass filter
* ==================================================================================================
.subckt gurmic_lpf vdd vss run ib_lpf vcm inp inn outp outn

* ---- run inverter --------------------------------------------------------------------------------
* short NMOS and L = 0.5 um PMOS leak least
xmirn runb run vss vss sg13_lv_nmos w=0.3u l=0.13u
xmirp runb run vdd vdd sg13_lv_pmos w=1u l=0.5u

* ---- passive pole --------------------------------------------------------------------------------
* R0 + R1 + the source (TIA output and demodulator gates, ~5 kOhm) set the DC gain with R2, so R0
* is 145 kOhm for 150 kOhm with the source. rhigh lengths count squares of w - 0.08 um plus a head
* of 80e-6/w Ohm at each end.
xr0a inp ap vss rhigh w=0.5u l=44.68u b=0 $ R0 145 kOhm
xr0b inn an vss rhigh w=0.5u l=44.68u b=0 $ R0 145 kOhm
* C0 31.4 pF across the pair, worth 62.9 pF a side to the differential signal
xc0_01 ap an cap_cmim w=30u l=29.1u
xc0_02 ap an cap_cmim w=30u l=29.1u
xc0_03 ap an cap_cmim w=30u l=29.1u
xc0_04 ap an cap_cmim w=30u l=29.1u
xc0_05 ap an cap_cmim w=30u l=29.1u
xc0_06 ap an cap_cmim w=30u l=29.1u
xc0_07 ap an cap_cmim w=30u l=29.1u
xc0_08 ap an cap_cmim w=30u l=29.1u
xc0_09 ap an cap_cmim w=30u l=29.1u
xc0_10 ap an cap_cmim w=30u l=29.1u
xc0_11 ap an cap_cmim w=30u l=29.1u
xc0_12 ap an cap_cmim w=30u l=29.1u
xc0_13 ap an cap_cmim w=30u l=29.1u
xc0_14 ap an cap_cmim w=30u l=29.1u
xc0_15 ap an cap_cmim w=30u l=29.1u
xc0_16 ap an cap_cmim w=30u l=29.1u
xc0_17 ap an cap_cmim w=30u l=29.1u
xc0_18 ap an cap_cmim w=30u l=29.1u
xc0_19 ap an cap_cmim w=30u l=29.1u
xc0_20 ap an cap_cmim w=30u l=29.1u
xc0_21 ap an cap_cmim w=30u l=29.1u
xc0_22 ap an cap_cmim w=30u l=29.1u
xc0_23 ap an cap_cmim w=30u l=29.1u
xc0_24 ap an cap_cmim w=30u l=29.1u

* ---- multiple-feedback biquad --------------------------------------------------------------------
* Each side feeds back from the opposite output, so outp follows inp with a DC gain of
* R2/(R0 + R1 + source) = 4.
xr1a ap xp vss rhigh w=0.5u l=61.67u b=0 $ R1 200 kOhm
xr1b an xn vss rhigh w=0.5u l=61.67u b=0 $ R1 200 kOhm
* C1 12.7 pF across the pair
xc1_01 xp xn cap_cmim w=30u l=28.15u
xc1_02 xp xn cap_cmim w=30u l=28.15u
xc1_03 xp xn cap_cmim w=30u l=28.15u
xc1_04 xp xn cap_cmim w=30u l=28.15u
xc1_05 xp xn cap_cmim w=30u l=28.15u
xc1_06 xp xn cap_cmim w=30u l=28.15u
xc1_07 xp xn cap_cmim w=30u l=28.15u
xc1_08 xp xn cap_cmim w=30u l=28.15u
xc1_09 xp xn cap_cmim w=30u l=28.15u
xc1_10 xp xn cap_cmim w=30u l=28.15u
* R2 1.4 MOhm in four segments
xr2a1 xp r2a1 vss rhigh w=0.5u l=108.0u b=0
xr2a2 r2a1 r2a2 vss rhigh w=0.5u l=108.0u b=0
xr2a3 r2a2 r2a3 vss rhigh w=0.5u l=108.0u b=0
xr2a4 r2a3 outn vss rhigh w=0.5u l=108.0u b=0
xr2b1 xn r2b1 vss rhigh w=0.5u l=108.0u b=0
xr2b2 r2b1 r2b2 vss rhigh w=0.5u l=108.0u b=0
xr2b3 r2b2 r2b3 vss rhigh w=0.5u l=108.0u b=0
xr2b4 r2b3 outp vss rhigh w=0.5u l=108.0u b=0
xr3a xp gp vss rhigh w=0.5u l=154.3u b=0 $ R3 500 kOhm
xr3b xn gn vss rhigh w=0.5u l=154.3u b=0 $ R3 500 kOhm
xc2a gp outn cap_cmim w=21.77u l=21.77u $ C2 0.71 pF
xc2b gn outp cap_cmim w=21.77u l=21.77u $ C2 0.71 pF

* ---- rest ----------------------------------------------------------------------------------------
* While run = 0 both capacitor pairs are shorted, so the filter starts every RUN from zero whatever
* the search did to the TIA output. PMOS, because the nodes sit at V_CM and the gate at vss.
xmsa ap run an vdd sg13_lv_pmos w=1u l=0.5u
xmsx xp run xn vdd sg13_lv_pmos w=1u l=0.5u

* ---- OTA bias ------------------------------------------------------------------------------------
* Every mirror uses 2 um fingers at L = 1 um. Each tail and sink has a short footer that run
* opens, since a long NMOS at V_GS = 0 leaks tens of nA at ff 85 C.
xmref ib_lpf ib_lpf vss vss sg13_lv_nmos w=2u l=1u $ 1 uA diode
xm1t t1 ib_lpf f1 vss sg13_lv_nmos w=4u l=1u ng=2 $ 2 uA tail
xmf1 f1 run vss vss sg13_lv_nmos w=2u l=0.13u

* ---- first stage ---------------------------------------------------------------------------------
* W*L = 96 um^2 for ~0.55 mV of pair sigma, 2.7 mV at the output through a noise gain of 5;
* L = 4 um lowers V_GS for the tail's room at V_CM = 0.69 V
xm1a dp gp t1 vss sg13_lv_nmos w=24u l=4u ng=12
xm1b dn gn t1 vss sg13_lv_nmos w=24u l=4u ng=12
* long loads, low gm against the pair's for little offset
xm1la dp vgl vdd vdd sg13_lv_pmos w=4u l=8u ng=2 $ 1 uA
xm1lb dn vgl vdd vdd sg13_lv_pmos w=4u l=8u ng=2 $ 1 uA

* ---- second stage --------------------------------------------------------------------------------
xm2a outp dp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=6 $ 3 uA
xm2b outn dn vdd vdd sg13_lv_pmos w=12u l=0.5u ng=6 $ 3 uA
xm2sa outp ib_lpf fsa vss sg13_lv_nmos w=6u l=1u ng=3 $ 3 uA sink
xm2sb outn ib_lpf fsb vss sg13_lv_nmos w=6u l=1u ng=3 $ 3 uA sink
xmfsa fsa run vss vss sg13_lv_nmos w=2u l=0.13u
xmfsb fsb run vss vss sg13_lv_nmos w=2u l=0.13u
* Miller compensation, R_z above 1/gm2 puts the zero in the left half-plane
xrza dp za vss rhigh w=0.5u l=6.08u b=0 $ R_z 20 kOhm
xrzb dn zb vss rhigh w=0.5u l=6.08u b=0 $ R_z 20 kOhm
xcca za outp cap_cmim w=28.3u l=28.3u $ C_c 1.2 pF
xccb zb outn cap_cmim w=28.3u l=28.3u $ C_c 1.2 pF

* ---- CMFB ----------------------------------------------------------------------------------------
* 2 MOhm a side against the network's 1.4 MOhm; C_s bypasses it past the pair's gate pole
xrsa1 outp rsa vss rhigh w=0.5u l=308.7u b=0
xrsa2 rsa scm vss rhigh w=0.5u l=308.7u b=0
xrsb1 outn rsb vss rhigh w=0.5u l=308.7u b=0
xrsb2 rsb scm vss rhigh w=0.5u l=308.7u b=0
xcsa outp scm cap_cmim w=8.2u l=8.2u $ 0.1 pF
xcsb outn scm cap_cmim w=8.2u l=8.2u $ 0.1 pF
xmct tc ib_lpf fc vss sg13_lv_nmos w=2u l=1u $ 1 uA tail
xmfc fc run vss vss sg13_lv_nmos w=2u l=0.13u
* output CM up, more current in the diode and the loads, dp and dn up, outputs down
xmc1 vgl scm tc vss sg13_lv_nmos w=4u l=1u ng=2
xmc2 vdd vcm tc vss sg13_lv_nmos w=4u l=1u ng=2 $ the TIA's V_CM, at a gate only
xmcd vgl vgl vdd vdd sg13_lv_pmos w=2u l=8u $ diode, 1:2 to the loads

* ---- power-down clamps ---------------------------------------------------------------------------
* run = 0 turns both stages' PMOS off, so no branch conducts with the footers open
xmpca dp run vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xmpcb dn run vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xmpcg vgl run vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* ---- wire loads, generated by benches/wire_loads.py: begin
cw_run        run        vss  60.54f $ 12 pins
cw_ib_lpf     ib_lpf     vss  33.02f $ 7 pins
cw_vcm        vcm        vss   5.50f $ 2 pins
cw_inp        inp        vss   5.50f $ 2 pins
cw_inn        inn        vss   5.50f $ 2 pins
cw_outp       outp       vss  38.53f $ 8 pins
cw_outn       outn       vss  38.53f $ 8 pins
cw_runb       runb       vss   5.50f $ 2 pins
cw_ap         ap         vss 143.10f $ 27 pins
cw_an         an         vss 143.10f $ 27 pins
cw_xp         xp         vss  71.55f $ 14 pins
cw_xn         xn         vss  71.55f $ 14 pins
cw_r2a1       r2a1       vss   5.50f $ 2 pins
cw_r2a2       r2a2       vss   5.50f $ 2 pins
cw_r2a3       r2a3       vss   5.50f $ 2 pins
cw_r2b1       r2b1       vss   5.50f $ 2 pins
cw_r2b2       r2b2       vss   5.50f $ 2 pins
cw_r2b3       r2b3       vss   5.50f $ 2 pins
cw_gp         gp         vss  11.01f $ 3 pins
cw_gn         gn         vss  11.01f $ 3 pins
cw_t1         t1         vss  11.01f $ 3 pins
cw_f1         f1         vss   5.50f $ 2 pins
cw_dp         dp         vss  22.01f $ 5 pins
cw_dn         dn         vss  22.01f $ 5 pins
cw_vgl        vgl        vss  27.52f $ 6 pins
cw_fsa        fsa        vss   5.50f $ 2 pins
cw_fsb        fsb        vss   5.50f $ 2 pins
cw_za         za         vss   5.50f $ 2 pins
cw_zb         zb         vss   5.50f $ 2 pins
cw_rsa        rsa        vss   5.50f $ 2 pins
cw_scm        scm        vss  22.01f $ 5 pins
cw_rsb        rsb        vss   5.50f $ 2 pins
cw_tc         tc         vss  11.01f $ 3 pins
cw_fc         fc         vss   5.50f $ 2 pins
* ---- wire loads: end
.ends gurmic_lpf
