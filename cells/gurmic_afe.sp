* gurmic_afe: the Gurmic analog top.
* The leaf blocks (bias, TIA core, trim DAC, latch, logic power gate) and the always-on glue between
* the logic, which sits on the gated supply vddl, and the analog, which sits on vdd:
*  - rst_n = en . vddl_up: an always-on reset for the logic, low at en = 0 and released only once the
*    header has brought vddl up past the NAND's threshold and two gate delays later. It resets the
*    logic asynchronously, so the logic can never wake in a random state (RUN with d = 0).
*  - clamps: every control from the logic is gated with rst_n, so while en = 0 or vddl is still low the
*    analog sees the power-down values cal = lclk = run = 0, rdy = 0, d = 32, whatever the floating
*    logic outputs do. Each clamp input from vddl meets a series NMOS stack or PMOS stack whose other
*    device is off in power-down, so a half-way floating input draws no crowbar current.
*  - excp = run.car, excn = !(run.car): the bridge drivers, always on, so that outside RUN excp = 0 and
*    excn = 1 and release gives only complementary edges.
* Kit standard cells (sg13g2_*, 1x drive) on vdd do the glue; 2 kOhm + 2 pF of bridge at their outputs
* gives ~5 ns edges, far below the 2.5 us carrier half period.
* Ports: d5..d0, cal_l, lclk_l, run_l, rdy_l come from the logic (vddl domain); rst_n, cmp go to it.
.include gurmic_bias.sp
.include gurmic_tia.sp
.include gurmic_dac.sp
.include gurmic_latch.sp
.include gurmic_pgate.sp

.subckt gurmic_afe vdd vss en car inp inn outp outn g3 g2 g1 g0 d5_l d4_l d3_l d2_l d1_l d0_l
+ cal_l lclk_l run_l rdy_l cmp excp excn vddl rst_n rdy

* ---- blocks
xbias vdd vss en ib_s1 ib_s2 ib_s3 ib_cm ib_dac ib_ref gurmic_bias
xtia vdd vss en inp inn outp outn cal g3 g2 g1 g0 l1p l1n ib_s1 ib_s2 ib_s3 ib_cm ib_ref gurmic_tia
xdac vdd vss ib_dac d5 d4 d3 d2 d1 d0 l1p l1n gurmic_dac
xlatch vdd vss outp outn lclk rst_n cmp cmpb gurmic_latch
xpgate vdd vss en vddl gurmic_pgate

* ---- always-on reset: vddl_up is a NAND threshold on vddl, qualified by en (en = 0 keeps the NAND's
* NMOS stack open, so a floating vddl draws nothing); two more gates of delay before release.
xrs1 rsa vddl en vdd vss sg13g2_nand2_1
xrs2 rsb rsa vdd vss sg13g2_inv_1
xrs3 rsc rsb vdd vss sg13g2_inv_1
xrs4 rst_n rsc vdd vss sg13g2_inv_2
xrs5 rstb rst_n vdd vss sg13g2_inv_1

* ---- clamps to power-down values: x = x_l . rst_n (NAND then inverter), d5 = d5_l + !rst_n
xcl1 caln cal_l rst_n vdd vss sg13g2_nand2_1
xcl2 cal caln vdd vss sg13g2_inv_1
xcl3 lclkn lclk_l rst_n vdd vss sg13g2_nand2_1
xcl4 lclk lclkn vdd vss sg13g2_inv_1
xcl5 runn run_l rst_n vdd vss sg13g2_nand2_1
xcl6 run runn vdd vss sg13g2_inv_1
xcl7 rdyn rdy_l rst_n vdd vss sg13g2_nand2_1
xcl8 rdy rdyn vdd vss sg13g2_inv_1
xcd5a d5n d5_l rstb vdd vss sg13g2_nor2_1
xcd5b d5 d5n vdd vss sg13g2_inv_1
xcd4a d4n d4_l rst_n vdd vss sg13g2_nand2_1
xcd4b d4 d4n vdd vss sg13g2_inv_1
xcd3a d3n d3_l rst_n vdd vss sg13g2_nand2_1
xcd3b d3 d3n vdd vss sg13g2_inv_1
xcd2a d2n d2_l rst_n vdd vss sg13g2_nand2_1
xcd2b d2 d2n vdd vss sg13g2_inv_1
xcd1a d1n d1_l rst_n vdd vss sg13g2_nand2_1
xcd1b d1 d1n vdd vss sg13g2_inv_1
xcd0a d0n d0_l rst_n vdd vss sg13g2_nand2_1
xcd0b d0 d0n vdd vss sg13g2_inv_1

* ---- bridge drivers: excn = !(run.car), excp = !excn
xex1 excn run car vdd vss sg13g2_nand2_1
xex2 excp excn vdd vss sg13g2_inv_1

* ---- estimated wire loads of the schematic (no layout yet): 20 fF on each long analog net,
* 5 fF on each control net.
cw1 inp vss 20f
cw2 inn vss 20f
cw3 outp vss 20f
cw4 outn vss 20f
cw5 l1p vss 10f
cw6 l1n vss 10f
cw7 cal vss 5f
cw8 lclk vss 5f
cw9 cmp vss 5f
.ends gurmic_afe
