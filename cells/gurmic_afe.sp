* gurmic_afe: the Gurmic analog top.
* The leaf blocks (bias, TIA core, trim DAC, latch, logic power gate) and the always-on glue between
* the logic, which sits on the gated supply vddl, and the analog, which sits on vdd:
*  - rst_n = en . vddl_up: an always-on reset for the logic, low at en = 0 and released only once the
*    header has brought vddl up past about half the supply, a few ns later. It resets the
*    logic asynchronously, so the logic can never wake in a random state (RUN with d = 0).
*  - clamps: every control from the logic is gated with rst_n, so while en = 0 or vddl is still low the
*    analog sees the power-down values cal = lclk = run = 0, rdy = 0, d = 32, whatever the floating
*    logic outputs do. Each clamp input from vddl meets a series NMOS stack or PMOS stack whose other
*    device is off in power-down, so a half-way floating input draws no crowbar current.
*  - excp = run.car, excn = !(run.car): the bridge drivers, always on, so that outside RUN excp = 0 and
*    excn = 1 and release gives only complementary edges.
* The glue is one hand-written cell on vdd (cells/gurmic_aon.sp), sized for leakage: it leaks 7 to 8 nA
* in power-down at ff 85 C 1.32 V where 1x kit cells leaked ~80 nA; its bridge drivers give 13 to
* 15 ns edges at the 2 pF node at slow, far below the 2.5 us carrier half period.
* Ports: d5..d0, cal_l, lclk_l, run_l, rdy_l come from the logic (vddl domain); rst_n, cmp go to it.
.include gurmic_bias.sp
.include gurmic_tia.sp
.include gurmic_dac.sp
.include gurmic_latch.sp
.include gurmic_pgate.sp
.include gurmic_aon.sp

.subckt gurmic_afe vdd vss en car inp inn outp outn g3 g2 g1 g0 d5_l d4_l d3_l d2_l d1_l d0_l
+ cal_l lclk_l run_l rdy_l cmp excp excn vddl rst_n rdy

* ---- blocks
xbias vdd vss en ib_s1 ib_s2 ib_s3 ib_cm ib_dac ib_ref gurmic_bias
* the core's loop break points (fbp, fbn, vgl) are joined here
xtia vdd vss en inp inn outp outn outp outn cal g3 g2 g1 g0 l1p l1n ib_s1 ib_s2 ib_s3 ib_cm ib_ref
+ vcm vcmfb vcmfb gurmic_tia
xdac vdd vss ib_dac d5 d4 d3 d2 d1 d0 l1p l1n gurmic_dac
xlatch vdd vss outp outn lclk rst_n cmp cmpb gurmic_latch
xpgate vdd vss en vddl gurmic_pgate

* ---- always-on glue: reset, clamps, bridge drivers, in one hand-written low-leakage cell
xaon vdd vss en vddl car d5_l d4_l d3_l d2_l d1_l d0_l cal_l lclk_l run_l rdy_l
+ rst_n d5 d4 d3 d2 d1 d0 cal lclk run rdy excp excn gurmic_aon

* ---- estimated wire loads of the top's control nets (the top is not drawn): 5 fF each. The
* analog nets (inp inn outp outn l1p l1n) carry the drawn core's extracted wiring instead.
cw7 cal vss 5f
cw8 lclk vss 5f
cw9 cmp vss 5f
.ends gurmic_afe
