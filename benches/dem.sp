* Gurmic dem bench
* ==================================================================================================
* dem.sp  Demodulator drive against the bridge drive
* ==================================================================================================
* The whole analog top with the logic's outputs held at their RUN levels (run_l = 1, code 32), so
* that excp and excn drive the bridge and dem and demb drive the demodulator, filter behind it, as
* in the channel. The carrier starts at 3 us, after the bias has started, and four edges from 7 us
* on are judged.
* Figures:
*   lag_ns            dem/demb crossing less excp/excn crossing, the edge of largest magnitude
*   cross_min_v       lowest voltage at which dem and demb cross, over the same edges
*   cross_max_v       highest
*   pd_dem_v          dem before en, in power-down
.include ../cells/gurmic_afe.sp
.include bridge.inc
.include gain_trim.inc

* ---- fixture -------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
ven en0 0 pwl(0 0 0.5u 0 0.502u {vdd})
ren en0 en 1k
vcar car0 0 pulse(0 {vdd} 3u 2n 2n 2.498u 5u)
rcar car0 car 1k
* logic outputs at their RUN levels
vd5 d5_l 0 {vdd}
vrun run_l 0 {vdd}
vrdy rdy_l 0 {vdd}

xafe vdd 0 en car inp inn outp outn gtrim3 gtrim2 gtrim1 gtrim0 d5_l 0 0 0 0 0
+ 0 0 run_l rdy_l cmp excp excn vddl rst_n rdy bbp bbn gurmic_afe
xbr excp excn inp inn 0 gurmic_bridge delta=10f
xadc bbp bbn 0 gurmic_adc

.control
set num_threads=1
save v(excp) v(excn) v(xafe.dem) v(xafe.demb)
tran 1n 16u 0 5n uic

* ---- edges ---------------------------------------------------------------------------------------
let drive = v(excp) - v(excn)
let demod = v(xafe.dem) - v(xafe.demb)
meas tran te1 when drive=0 rise=1 from=7u
meas tran te2 when drive=0 fall=1 from=7u
meas tran te3 when drive=0 rise=2 from=7u
meas tran te4 when drive=0 fall=2 from=7u
meas tran td1 when demod=0 rise=1 from=7u
meas tran td2 when demod=0 fall=1 from=7u
meas tran td3 when demod=0 rise=2 from=7u
meas tran td4 when demod=0 fall=2 from=7u
meas tran vx1 find v(xafe.dem) at=td1
meas tran vx2 find v(xafe.dem) at=td2
meas tran vx3 find v(xafe.dem) at=td3
meas tran vx4 find v(xafe.dem) at=td4
meas tran pd_dem_v find v(xafe.dem) at=0.4u

* ---- figures -------------------------------------------------------------------------------------
let lags = vector(4)
let lags[0] = (td1 - te1) * 1e9
let lags[1] = (td2 - te2) * 1e9
let lags[2] = (td3 - te3) * 1e9
let lags[3] = (td4 - te4) * 1e9
let worst = 0
let k = 0
while k < 4
  if abs(lags[k]) > abs(worst)
    let worst = lags[k]
  end
  let k = k + 1
end
let lag_ns = worst
let crosses = vector(4)
let crosses[0] = vx1
let crosses[1] = vx2
let crosses[2] = vx3
let crosses[3] = vx4
let cross_min_v = vecmin(crosses)
let cross_max_v = vecmax(crosses)
print lag_ns cross_min_v cross_max_v pd_dem_v
.endc
.end
