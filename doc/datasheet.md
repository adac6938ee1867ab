# Gurmic datasheet

Fully differential transimpedance front end for capacitive MEMS accelerometers, IHP SG13G2.

## 1. Description

Gurmic converts the differential charge of a capacitive sensor bridge into a differential voltage.
Its core is a three-stage amplifier with two resistive feedback networks of 1 MΩ a side, which give
2 MΩ of transimpedance and more than 1 MHz of bandwidth with 3 pF on each input (two bridge arms
and 1 pF of parasitic). The channel draws 123 µA at the typical corner and runs from 1.08 to
1.32 V over −20 to 85 °C.

At every wake-up the channel trims its own offset. The inputs are tied to the common-mode reference
through R_p, the carrier is held off, and a six-step successive-approximation search sets a 6-bit
current DAC in the first stage's load from the decisions of a StrongARM latch. The code is then
frozen and the bridge carrier is released in its low phase. Enable to a calibrated output takes
about 17 µs at the chan bench's carrier phase, and up to one carrier period more at another.

Behind the TIA a synchronous demodulator rectifies each carrier edge's pulse with the sign of the
bridge's change, and a third-order Butterworth low-pass filter near 38 kHz with a gain of 4 hands
the ADC a baseband voltage of about 7.7 mV/fF. The filter's resistors take the TIA's gain-trim code,
so its cut-off follows the trimmed sheet resistance. The filter rests until RUN, so the search
cannot drive it to its rails.

In power-down the bias, the amplifier and the logic's supply are switched off, and always-on clamps
hold every control at its power-down value whatever the level of the carrier. At 85 °C over the tt,
ss, ff, sf and fs process corners the whole channel leaks at most 162 nA with car low and at most
165 nA with car held high, 8 to 10 µs after en fell in RUN (section 8, TIA core extracted).

## 2. Block diagram

```
  CAR 200 kHz, CLK 2 MHz, EN
        |
        v
  gurmic_ctrl (on vddl) --d[5:0] cal lclk run rdy--> gurmic_aon clamps (vdd)
        ^ rst_n, cmp                  |                    | excp = run.car, dem = run.car
        |                             v                    | excn = !(run.car), demb
  EN -> gurmic_pgate (vdd -> vddl)  gurmic_dac (6-bit)     v
  EN -> gurmic_bias (7 outputs)       | l1p/l1n          bridge 4 x 1 pF +- delta,
            | ib_*                    v                  1 pF parasitic a side
            +------------------> gurmic_tia  <-- inp/inn
            |                    (S1-S2-S3, R_F, C_F,   --> outp/outn --+--> gurmic_latch --> cmp
            |                     gain trim, R_p, CMFB)                 v
            |                                          gurmic_demod (straight at dem = 1)
            | ib_lpf                                                    | dmp/dmn
            +------------------> gurmic_lpf (pole, Rauch biquad, g[3:0]) <-+
                                       |
                                       +--> bbp/bbn --> ADC input
```

The blocks are listed in the following table.

| block | file | function |
|---|---|---|
| gurmic_bias | cells/gurmic_bias.sp | beta-multiplier reference with start-up, seven current outputs (1 µA to S1, S2, the V_CM replica and the filter, 0.75 µA to S3, the CMFB and the DAC) |
| gurmic_tia | cells/gurmic_tia.sp, layout/gurmic_tia.tcl | three-stage amplifier, feedback networks, CMFB, V_CM; drawn |
| gurmic_dac | cells/gurmic_dac.sp | 6-bit offset-trim current DAC into S1's load |
| gurmic_latch | cells/gurmic_latch.sp | StrongARM comparator with set-reset output |
| gurmic_pgate | cells/gurmic_pgate.sp | stacked PMOS header for the logic's supply vddl |
| gurmic_aon | cells/gurmic_aon.sp | always-on reset, clamps, bridge drivers and demodulator drivers |
| gurmic_demod | cells/gurmic_demod.sp | four transmission gates, straight at dem = 1 and crossed at dem = 0 |
| gurmic_lpf | cells/gurmic_lpf.sp | rhigh-cmim pole and Rauch biquad on a two-stage OTA with CMFB to V_CM, resistors trimmed by g[3:0] |
| gurmic_ctrl | rtl/gurmic_ctrl.sv | sequencer and trim search, 20 flip-flops |
| gurmic_afe | cells/gurmic_afe.sp | analog top |

## 3. Pins

The analog top gurmic_afe and the logic gurmic_ctrl together form the channel. Its pins are listed
in the following table.

| pin | direction | domain | function |
|---|---|---|---|
| vdd, vss | supply | | 1.08 to 1.32 V |
| en | in | vdd | enable, asynchronous; low is power-down |
| clk | in | vddl | 2 MHz clock; may stop in RUN |
| car | in | vdd | 200 kHz carrier; either level in power-down |
| inp, inn | analog in | | bridge centre nodes |
| outp, outn | analog out | | TIA output, common mode at V_CM (internal test point) |
| bbp, bbn | analog out | | baseband output to the ADC, common mode at V_CM |
| excp, excn | out | vdd | bridge drive, excp = run·car, excn = complement |
| g3..g0 | in | vdd | gain-trim code of R_F and of the filter's resistors |
| rdy | out | vdd | trim finished, channel running |

## 4. Operating conditions

The channel is specified over the following conditions.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | −20 | 27 | 85 | °C |
| bridge arm capacitance | | 1 | | pF |
| bridge full-scale change | | 10 | | fF |
| input parasitic, each side | | 1 | | pF |
| baseband load (ADC input), each side | | 2 | | pF |
| clock | | 2 | | MHz |
| carrier | | 200 | | kHz |

The sign-off corners are tt (tt, 1.2 V, 27 °C), slow (ss MOS, wcs resistors, capacitors and HBT,
1.08 V, −20 °C) and fast (ff MOS, bcs passives, 1.32 V, 85 °C). Each corner uses its gain-trim code
from benches/gain_trim.inc (tt 9, slow 14, fast 0).

## 5. Electrical characteristics

The following table gives every row of the sign-off configuration signoff/gurmic.toml with its least,
typical and greatest figure over the three corners (and every mismatch sample where the row has
them). The view column says what was simulated: "extracted" means the TIA core from its drawn and
extracted layout with the other blocks as schematics, "schematic" means schematics only, "model" the
real-number model, "RTL" the logic in Icarus and "routed" the logic after the stock flow.

<!-- characteristics: begin -->
| row | figure | min | typ | max | limit | unit | view | status |
|---|---|---|---|---|---|---|---|---|
| transimpedance | ac.tz_mohm | 1.743 | 2.011 | 2.29 | 1.5 to 2.5 | MOhm | extracted | met |
| bandwidth | ac.bw_mhz | 1.237 | 1.624 | 1.993 | ≥ 1 | MHz | extracted | met |
| phase_margin | loop.pm_dm_deg | 58.34 | 58.68 | 59.81 | ≥ 45 | deg | extracted | met |
| noise | noise.in_fa | 82.97 | 95.52 | 111.4 | ≤ 250 | fA/rtHz | extracted | met |
| noise_stretch | noise.in_fa | 82.97 | 95.52 | 111.4 | ≤ 150 | fA/rtHz | extracted | met (stretch) |
| offset_calibrated | chan.vos_cal_mv | -0.03038 | 0.236 (mean of 16) | 0.7788 | -15 to 15 | mV | extracted | met |
| offset_raw | trim.vos_raw_mv | -7.066 | -0.1531 (mean of 40) | 3.079 | none | mV | extracted | reported (stretch) |
| settling | chan.t_settle_us | 16.34 | 16.77 (mean of 2) | 18.94 | ≤ 25 | us | extracted | met |
| supply_current | chan.idd_ua | 123.3 | 123.3 | 123.3 | ≤ 160 | uA | extracted | met |
| powerdown_current | pd.ipd_na | 8.685 | 34.67 | 162.1 | ≤ 200 | nA | extracted | met |
| model_agreement | model.tz_err_pct | -0.07286 | -0.07286 | -0.04358 | -3 to 3 | % | model | met |
| function_typical | chan.zq_mohm | 2 | 2 | 2 | 1.8 to 2.2 | MOhm | extracted | met |
| function | chan.zq_mohm | 1.737 | 2 | 2.275 | 1.5 to 2.5 | MOhm | extracted | met |
| latch_offset_sigma | latch.vos_mv (sigma) | 1.366 | 1.366 | 1.366 | ≤ 3 | mV | schematic | met |
| trim_range | trim.vos_over_range (sigma) | 0.1518 | 0.1833 | 0.2043 | ≤ 0.25 |  | extracted | met |
| trim_lsb | dac.lsb_mv | 0.2894 | 0.3365 | 0.4346 | ≤ 3 | mV | extracted | met |
| cm_phase_margin | loop.pm_cm_deg | 84.46 | 86.92 | 89.28 | ≥ 45 | deg | extracted | met |
| cal_phase_margin | loop.pm_cal_deg | 70.12 | 72.12 | 76.12 | ≥ 45 | deg | extracted | met |
| bias_startup | start.t_bias_us | 0.4123 | 0.5647 (mean of 2) | 0.6902 | ≤ 5 | us | schematic | met |
| logic_bench | logic.failures | 0 | 0 | 0 | ≤ 0 |  | RTL | met |
| logic_reset | logic.x_outputs | 0 | 0 | 0 | ≤ 0 |  | RTL | met |
| logic_routed | flow.router_violations | 0 | 0 | 0 | ≤ 0 |  | routed | met |
| logic_electrical | flow.electrical_violations | 0 | 0 | 0 | ≤ 0 |  | routed | met |
| logic_setup_slack | flow.setup_slack_ns | 247.2 | 247.2 | 247.2 | ≥ 0 | ns | routed | met |
| logic_hold_slack | flow.hold_slack_ns | 0.1152 | 0.1152 | 0.1152 | ≥ 0 | ns | routed | met |
| powerdown_current_car_high | pd_car.ipd_na | 28.88 | 87.36 | 165.3 | ≤ 200 | nA | extracted | met |
| headroom | op.headroom_mv | 57.16 | 89.68 (mean of 2) | 123.5 | ≥ 50 | mV | schematic | met |
| settling_en_before_clock | chan.t_settle_us | 19.2 |  | 19.2 | ≤ 25 | us | extracted | met |
| cal_op_settled | loop.cal_op_err_mv | 0.0197 | 0.0512 | 0.1506 | ≤ 1 | mV | extracted | met |
| search | chan.search_err_codes | -2.205 | -0.6503 (mean of 16) | 0.386 | -2.8 to 1.8 | codes | extracted | met |
| search_typical | chan.search_err_codes | -0.4925 | -0.4925 | -0.4925 | -2.8 to 1.8 | codes | extracted | met |
| wakeup_reset | wake.bad_wakeups | 0 | 0 | 0 | ≤ 0 |  | extracted | met |
| latch_offset_sigma_corners | latch.vos_mv (sigma) | 1.362 |  | 1.401 | ≤ 3 | mV | schematic | met |
| trim_dnl | dnl.dnl_lsb | -0.6118 | 0.009569 (mean of 16) | 0.4701 | -1 to 1 | LSB | schematic | met |
| model_transimpedance | model.tz_mohm | 1.742 | 2.009 | 2.289 | 1.5 to 2.5 | MOhm | model | met |
| model_supply_current | model.i_run_ua | 122.2 | 122.2 | 122.2 | ≤ 160 | uA | model | met |
| dem_timing | dem.lag_ns | 0.6 | 0.64 | 0.753 | -20 to 20 | ns | extracted | met |
| bb_sensitivity | bb.sens_mv_ff | 7.336 | 7.564 | 7.564 | 5.8 to 9.6 | mV/fF | extracted | met |
| bb_offset | bb.vos_mv | -0.01655 | -0.01655 | 0.122 | -10 to 10 | mV | extracted | met |
| bb_ripple | bb.ripple_pct | 0.2255 | 0.2255 | 0.3589 | ≤ 1 | % | extracted | met |
| bb_settling | bb.t_settle_us | 31.46 | 41.25 | 55.5 | ≤ 60 | us | extracted | met |
| bb_hold | bb.hold_mv | 0.02651 | 0.02657 | 0.03807 | -5 to 5 | mV | extracted | met |
| lpf_offset | lpf.vos_mv | -2.852 | 0.3292 (mean of 16) | 3.801 | -10 to 10 | mV | extracted | met |
| lpf_cutoff | lpf.fc_khz | 29.04 | 37.29 | 48.1 | 28 to 50 | kHz | extracted | met |
| lpf_rejection | lpf.rej_db | 55.7 | 62.56 | 69.39 | ≥ 54 | dB | extracted | met |
| lpf_peaking | lpf.peak_db | 0.1279 | 0.188 | 0.2673 | ≤ 0.5 | dB | extracted | met |
| lpf_phase_margin | lpf_loop.pm_dm_deg | 71.56 | 78.94 | 84.32 | ≥ 45 | deg | extracted | met |
| lpf_cm_phase_margin | lpf_loop.pm_cm_deg | 57.32 | 60.03 | 62.79 | ≥ 45 | deg | extracted | met |
| lpf_ota_gain | lpf_loop.ota_gain_db | 63.86 | 64.71 | 65.78 | ≥ 60 | dB | extracted | met |
| lpf_ota_gbw | lpf_loop.gbw_mhz | 3.28 | 4.916 | 7.14 | ≥ 2 | MHz | extracted | met |
| bb_noise | bbnoise.cn_zf | 151.4 | 153.7 | 160.5 | ≤ 150 | zF/rtHz | extracted | missed |

Run: CI's clean-clone run at commit 8c423f2 on 2026-12-24 (.ci/run with an empty HOME, exit 0; the spec check of signoff/gurmic.toml complete in 2080 s, SIGNOFF OPEN with only bb_noise open). Generated by doc/datasheet_table.py from that run's spec/values.csv; min and max over the tt, slow and fast corners and every mismatch sample. Each view is read from the decks of the row's own runs.
<!-- characteristics: end -->

## 6. Typical curves

<!-- curves: begin -->
The curves below were made by `make curves` at commit e1a9669 (clean tree) on 2026-12-23 (doc/curves.py), which ran the project's own ac, loop, noise, chan, lpf and bb benches at the tt, slow and fast corners, the wake-up and the baseband step at tt only. Every deck behind them simulates the TIA core from its drawn and extracted layout (capacitance only) with the other blocks as schematics, as read from each run's deck. The footnote of each picture names the same run.
<!-- curves: end -->

The transimpedance is flat up to about 1 MHz at every corner (2.01 MΩ at tt, 2.29 MΩ at slow and
1.75 MΩ at fast), and its −3 dB point lies between 1.27 and 2.04 MHz.

![transimpedance](gurmic_transimpedance.png)

The differential loop gain crosses unity between 1.47 and 2.26 MHz with 56.8 to 58.0° of phase
margin.

![loop gain](gurmic_loop_gain.png)

The input-referred noise current is 83 to 112 fA/√Hz at 200 kHz, mostly the thermal noise of the
two R_F. ngspice has no periodic noise analysis, so this is a .noise estimate in the running state.

![noise](gurmic_noise.png)

A wake-up at tt shows the enable, the trim code through PRE and the six-bit search, the latch
decisions, the release of the carrier and the differential output.

![wake-up](gurmic_wakeup.png)

The baseband filter's response from the TIA output to bbp − bbn is shown at the three corners, each
with its gain-trim code. The carrier's ripple at 400 kHz lies in the stop band.

![filter response](gurmic_filter.png)

The baseband at tt follows the wake-up: it rests at zero through the search, settles at the
−10 fF level once the carrier runs, and steps to +10 fF when the bench's sensor moves.

![baseband step](gurmic_bb_step.png)

<!-- histogram: begin -->
The offset left after the trim is shown for 10,000 wake-ups a corner of the real-number model, with the raw offset, the latch offset and the DAC's unit mismatch drawn from the spreads of transistor runs (doc/model_stats.md, `make model-stats VALUES_SOURCE=the\ spec/values.csv\ of\ CI's\ clean-clone\ run\ at\ commit\ a091171\ on\ 2026-12-23\ (.ci/run\ with\ an\ empty\ HOME;\ spec\ check\ complete,\ exit\ 2\ because\ one\ planted\ fault\ was\ not\ caught,\ mended\ at\ the\ next\ commit) VALUES=/work/gurmic-ci1/build/signoff/gurmic/spec/values.csv` at commit e1a9669 (clean tree) on 2026-12-23). These are model figures.
<!-- histogram: end -->

![offset after trim](gurmic_offset_histogram.png)

## 7. Timing of a wake-up

A wake-up runs through the phases in the following table, at 0.5 µs a clock cycle.

| phase | cycles | state |
|---|---|---|
| power-down | | bias off, vddl off, cal = lclk = run = 0, excp = 0, excn = 1, d = 32 |
| sync | 2 | en through two flip-flops; the bias starts at en |
| PRE | 10 | cal = 1, d = 32, inputs tied to V_CM through R_p |
| SEARCH | 18 | per bit, MSB first: trial bit set, lclk 2.5 cycles later, bit kept if cmp = 1 |
| RUN | | cal = 0, code frozen, rdy = 1, run = 1 in the carrier's low phase |

The bias settles within 0.65 µs of en at every corner (row bias_startup), and cal rises 1.25 µs
after en (wake bench, routed logic). RUN begins about 15 µs after en. The first released carrier
pulse settles within 1% at 16.5 to 16.8 µs after en at tt and fast and at 18.9 µs at slow, where
the offset's return from its calibration value still moves the first pulse's area (row settling),
against 25 µs. These figures are for the chan bench's carrier phase, with en 0.5 µs before a
carrier rise. The first pulse comes at the first carrier rise after run, so another phase moves
them by up to one carrier period. En falling at any time returns the channel to power-down, and
the clock may stop in RUN.

The logic wakes on a supply that the header has just brought up. An always-on reset holds it
cleared until vddl is up, so every wake-up starts in PRE with d = 32 (row wakeup_reset, two
wake-ups a corner with the routed logic at transistor level).

## 8. Power-down

With en low the bias and every tail are off, the header cuts the logic's supply, and the always-on
cell holds the analog controls at their power-down values. car may stay at either level in
power-down, and en may fall at any point of the carrier. The flow places fill cells only, no decaps,
because their gate leakage would count in power-down.

Two rows hold the current to 200 nA at 85 °C at every process corner, tt, ss and ff in
signoff/gurmic.toml and sf and fs, at 1.08 and 1.32 V, in signoff/gurmic_leak.toml. For
powerdown_current (pd bench) the channel starts from an operating point with en, clk and car low,
with the routed logic and its extracted wire capacitance at transistor level behind the header.
For powerdown_current_car_high (pd_car bench) the channel wakes into RUN with its logic
co-simulated, en falls while car is high, car stays high, and the current is averaged 8 to 10 µs
after en fell, where the tail of the shutdown still counts. The fast corner (ff, 1.32 V) gives the
largest current, where the always-on cell and the MOS leakage of the analog dominate.

The following table gives the power-down current at 85 °C with the TIA core extracted. The figures
are from `signoff run signoff/gurmic_leak.toml` and `signoff sim signoff/gurmic.toml pd` and
`pd_car` at tt, slow and fast (85 °C), run on the tree of commit 7a3006c. CI's clean-clone run at
commit 8c423f2 gave the same figures.

| process | supply | car low (pd) | car high from RUN (pd_car) |
|---|---|---|---|
| tt (typical passives) | 1.2 V | 34.7 nA | 87.4 nA |
| ss (wcs passives) | 1.08 V | 8.7 nA | 28.9 nA |
| ff (bcs passives) | 1.32 V | 162.1 nA | 165.3 nA |
| sf (typical passives) | 1.08 V | 34.5 nA | 68.4 nA |
| sf (typical passives) | 1.32 V | 45.0 nA | 78.7 nA |
| fs (typical passives) | 1.08 V | 31.8 nA | 46.1 nA |
| fs (typical passives) | 1.32 V | 59.7 nA | 88.8 nA |

## 9. Layout

The TIA core is drawn in layout/gurmic_tia.tcl from the kit's device generators. S1's pair is a
cross-quad with dummies, S2 and the CMFB pair are D AA BB BB AA D with their dummies on the tail,
S3 is interleaved, the R_F strings are interleaved segment by segment between a shield and the
dummies' rail, and C_M is four cmim units a side, mirrored about one gap with no track under
either block. The core measures 23,529 µm² and holds 124 schematic devices (`make pair-caps`,
README, with every differential pair's extracted capacitance within 5% or 2 fF).
`signoff run signoff/gurmic_tia.toml` finds no DRC error and an LVS match, and every bench that
holds the core simulates its extraction (capacitance only). The rest of the channel (bias, DAC,
latch, header, always-on cell, analog top) is not drawn. Its schematics carry estimated wire
loads from one rule, C = 0.173 fF/µm × 31.8 µm × (pins − 1) a net, the signal-wire capacitance of
the stock flow's ihp-sg13g2 platform (setRC.tcl) over the drawn core's mean segment length
(benches/wire_loads.py).

![drawn TIA core](gurmic_tia_layout.png)

The logic is placed and routed by the kit's stock OpenROAD flow (flow/), with the slow and fast
Liberty corners and a 5% derate on every delay.

<!-- flow cells: begin -->
The routed logic holds the cells in the following table, from the final report and DEF of `make flow-cells` at commit 75bec54 (clean tree) on 2026-12-23. No decap cell is placed.

| cells | count | area (um^2) |
|---|---|---|
| flip-flops | 20 | 979.8 |
| multi-input gates | 101 | 929.0 |
| inverters | 9 | 49.0 |
| timing repair buffers | 29 | 246.8 |
| clock buffers | 5 | 72.6 |
| clock inverters | 1 | 5.4 |
| all but fill | 165 | 2282.5 |
| fill | 412 | 4233.0 |
<!-- flow cells: end -->

## 10. Verification status

Every row of section 5 is judged by `signoff run` in CI at the tt, slow and fast corners, with
fixed-seed mismatch where matching matters (16 whole-channel samples a corner, 40 for the raw and
latch offsets). The planted faults in the following table check that the benches catch a
designer's slip; each one is applied to a copy and must fail its row.

| fault | slip | caught by |
|---|---|---|
| bias_no_startup | the start-up devices' gates on the wrong node of the bias cell | bias_startup |
| bias_rb_half_length | the bias's R_B drawn at half its length, every branch current doubled | model_supply_current (the model's own supply current) |
| latch_inputs_swapped | the latch's inputs swapped in the analog top | search_typical |
| search_short_wait | the search decides half a cycle after its trial step | the logic's benches |
| layout_rf_segment_length | R_F's fixed segments drawn at half length | model_transimpedance |
| layout_s3_finger_swapped | one S3 finger strapped to the wrong output | LVS (drawn core) |
| lpf_caps_swapped | the filter's pole and biquad capacitor banks swapped | lpf_cutoff (27.5 kHz at slow) |

The following limits of the verification are known. ngspice has no periodic noise analysis and its
devices are silent in transient, so the noise row is a .noise estimate in the running state, the
baseband noise row folds .noise figures by hand-derived weights, and the search's own noise rests
on a hand estimate. The demodulator and the filter are schematics, not drawn, and `make crossings`
was last run before they were added. The core's extraction holds wiring capacitance only.

<!-- crossings: begin -->
Corner crossings (`doc/crossings.md`, `make crossings` at commit 7699d90 (clean tree) on 2026-12-23, each row's view as read from its runs' decks): every locked row run there is met at the 8 crossings. The rows that are not run at the crossings are listed there.
<!-- crossings: end -->
