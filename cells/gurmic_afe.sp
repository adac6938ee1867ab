* ==================================================================================================
* gurmic_afe.sp  Analog top of the Gurmic front end
* ==================================================================================================
* The logic sits on the gated supply vddl and the analog on vdd. rst_n resets the logic
* asynchronously until vddl is up, so it never wakes in a random state, and every control from the
* logic is clamped with rst_n to its power-down value (cal = lclk = run = rdy = 0, d = 32).
.include gurmic_bias.sp
.include gurmic_tia.sp
.include gurmic_dac.sp
.include gurmic_latch.sp
.include gurmic_pgate.sp
.include gurmic_aon.sp

.subckt gurmic_afe vdd vss en car inp inn outp outn g3 g2 g1 g0 d5_l d4_l d3_l d2_l d1_l d0_l
+ cal_l lclk_l run_l rdy_l cmp excp excn vddl rst_n rdy

* ---- blocks --------------------------------------------------------------------------------------
xbias vdd vss en ib_s1 ib_s2 ib_s3 ib_cm ib_dac ib_ref gurmic_bias
* loop break points joined
xtia vdd vss en inp inn outp outn outp outn cal g3 g2 g1 g0 l1p l1n ib_s1 ib_s2 ib_s3 ib_cm ib_ref
+ vcm vcmfb vcmfb gurmic_tia
xdac vdd vss ib_dac d5 d4 d3 d2 d1 d0 l1p l1n gurmic_dac
xlatch vdd vss outp outn lclk rst_n cmp cmpb gurmic_latch
xpgate vdd vss en vddl gurmic_pgate

* ---- always-on glue ------------------------------------------------------------------------------
xaon vdd vss en vddl car d5_l d4_l d3_l d2_l d1_l d0_l cal_l lclk_l run_l rdy_l
+ rst_n d5 d4 d3 d2 d1 d0 cal lclk run rdy excp excn gurmic_aon

* ---- wire loads ----------------------------------------------------------------------------------
* 5 fF a control net, since the top is not drawn; the analog nets carry the core's extraction
cw7 cal vss 5f
cw8 lclk vss 5f
cw9 cmp vss 5f
.ends gurmic_afe
