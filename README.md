# Gurmic

Gurmic is a fully differential transimpedance front end for a capacitive MEMS accelerometer, on
IHP SG13G2 (sg13_lv MOS, rhigh, cap_cmim only). It turns the differential charge of a capacitive
bridge into a differential voltage: 2 MOhm of transimpedance, at least 1 MHz of bandwidth, at most
160 uA, from 1.08 to 1.32 V and -20 to 85 C. At every wake-up it trims its own offset with a
six-step successive-approximation search, then releases the carrier. Behind the TIA a synchronous
demodulator and a third-order low-pass filter hand the ADC a baseband voltage of about 7.7 mV/fF.

The analog blocks are hand-written SPICE subcircuits, and the TIA core is drawn in Magic from the
kit's generators. The logic is synthesisable SystemVerilog, co-simulated in ngspice through d_cosim
(Icarus) and placed and routed by the kit's stock OpenROAD flow. A real-number SystemVerilog model
of the channel carries the long mismatch statistics. The full figures and curves are in the
datasheet, `doc/datasheet.md`.

## Block diagram

```
  bench: CAR 200 kHz, CLK 2 MHz, EN
        |
        v
  gurmic_ctrl (rtl/, on the gated supply vddl) --d[5:0] cal lclk run rdy--> clamps (always on, vdd)
        ^ rst_n, cmp                                      |                       | excp = run.car
        |                                                 v                       | excn = !(run.car)
  EN -> gurmic_pgate (header vdd -> vddl)        gurmic_dac (6-bit trim)          | dem  = run.car
  EN -> gurmic_bias (beta multiplier, 7 outputs)     | l1p/l1n            bridge: 4 x 1 pF +- delta,
                 | ib_*                               v                    1 pF parasitic a side,
                 +------------------> gurmic_tia (S1-S2-S3, R_F 1 MOhm a side,   2 kOhm electrodes
                 |                    C_F, gain trim g[3:0], R_p at cal,  <-- inp/inn
                 |                    CMFB, V_CM)  --> outp/outn --+--> gurmic_latch (StrongARM) --> cmp
                 |                                                 v
                 |                              gurmic_demod (straight at dem = 1, crossed at 0)
                 |                                                 | dmp/dmn
                 | ib_lpf                                          v
                 +------------------> gurmic_lpf (rhigh-cmim pole, Rauch biquad, g[3:0]) --> bbp/bbn
                                                                              ADC input, 2 pF a side
```

## Results

The table below gives every row of `signoff/gurmic.toml` at the three locked corners: tt (tt,
1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, -20 C) and fast (ff, bcs passives, 1.32 V, 85 C).
"extracted" means the TIA core simulated from its drawn and extracted layout with the other
blocks as schematics, "schematic" schematics only (benches that probe the core's devices), "model"
the real-number model, "RTL" the logic in Icarus and "routed" the logic after the stock flow. A
range spans a corner's mismatch samples or its two supplies. The datasheet (`doc/datasheet.md`)
gives the same rows as min, typical and max, with the curves.

<!-- characteristics: begin -->
| row | figure | limit | unit | view | tt | slow | fast | status |
|---|---|---|---|---|---|---|---|---|
| transimpedance | ac.tz_mohm | 1.5 to 2.5 | MOhm | extracted | 2.011 | 2.29 | 1.743 | met |
| bandwidth | ac.bw_mhz | ≥ 1 | MHz | extracted | 1.624 | 1.237 | 1.993 | met |
| phase_margin | loop.pm_dm_deg | ≥ 45 | deg | extracted | 58.68 | 58.34 | 59.81 | met |
| noise | noise.in_fa | ≤ 250 | fA/rtHz | extracted | 95.52 | 82.97 | 111.4 | met |
| noise_stretch | noise.in_fa | ≤ 150 | fA/rtHz | extracted | 95.52 | 82.97 | 111.4 | met (stretch) |
| offset_calibrated | chan.vos_cal_mv | -15 to 15 | mV | extracted | 0.03405 to 0.6065 | -0.03038 to 0.7788 | 0.1157 to 0.691 | met |
| offset_raw | trim.vos_raw_mv | none | mV | extracted | -6.538 to 2.873 | -6.231 to 2.791 | -7.066 to 3.079 | reported (stretch) |
| settling | chan.t_settle_us | ≤ 25 | us | extracted | 16.7 to 16.84 | 18.86 to 18.94 | 16.34 to 16.6 | met |
| supply_current | chan.idd_ua | ≤ 160 | uA | extracted | 123.3 |  |  | met |
| powerdown_current | pd.ipd_na | ≤ 200 | nA | extracted | 34.67 | 8.685 | 162.1 | met |
| model_agreement | model.tz_err_pct | -3 to 3 | % | model | -0.07286 | -0.04358 | -0.06202 | met |
| function_typical | chan.zq_mohm | 1.8 to 2.2 | MOhm | extracted | 2 |  |  | met |
| function | chan.zq_mohm | 1.5 to 2.5 | MOhm | extracted | 2 | 2.275 | 1.737 | met |
| latch_offset_sigma | latch.vos_mv (sigma) | ≤ 3 | mV | schematic | 1.366 |  |  | met |
| trim_range | trim.vos_over_range (sigma) | ≤ 0.25 |  | extracted | 0.1833 | 0.2043 | 0.1518 | met |
| trim_lsb | dac.lsb_mv | ≤ 3 | mV | extracted | 0.3365 | 0.2894 | 0.4346 | met |
| cm_phase_margin | loop.pm_cm_deg | ≥ 45 | deg | extracted | 86.92 | 89.28 | 84.46 | met |
| cal_phase_margin | loop.pm_cal_deg | ≥ 45 | deg | extracted | 72.12 | 70.12 | 76.12 | met |
| bias_startup | start.t_bias_us | ≤ 5 | us | schematic | 0.5613 to 0.568 | 0.6809 to 0.6902 | 0.4123 to 0.4344 | met |
| logic_bench | logic.failures | ≤ 0 |  | RTL | 0 |  |  | met |
| logic_reset | logic.x_outputs | ≤ 0 |  | RTL | 0 |  |  | met |
| logic_routed | flow.router_violations | ≤ 0 |  | routed | 0 |  |  | met |
| logic_electrical | flow.electrical_violations | ≤ 0 |  | routed | 0 |  |  | met |
| logic_setup_slack | flow.setup_slack_ns | ≥ 0 | ns | routed | 247.2 |  |  | met |
| logic_hold_slack | flow.hold_slack_ns | ≥ 0 | ns | routed | 0.1152 |  |  | met |
| powerdown_current_car_high | pd_car.ipd_na | ≤ 200 | nA | extracted | 87.36 | 28.88 | 165.3 | met |
| headroom | op.headroom_mv | ≥ 50 | mV | schematic | 70.96 to 108.4 | 83.77 to 123.5 | 57.16 to 82.02 | met |
| settling_en_before_clock | chan.t_settle_us | ≤ 25 | us | extracted |  | 19.2 |  | met |
| cal_op_settled | loop.cal_op_err_mv | ≤ 1 | mV | extracted | 0.0512 | 0.1506 | 0.0197 | met |
| search | chan.search_err_codes | -2.8 to 1.8 | codes | extracted | -1.572 to -0.1004 | -2.205 to 0.386 | -1.473 to -0.2457 | met |
| search_typical | chan.search_err_codes | -2.8 to 1.8 | codes | extracted | -0.4925 |  |  | met |
| wakeup_reset | wake.bad_wakeups | ≤ 0 |  | extracted | 0 | 0 | 0 | met |
| latch_offset_sigma_corners | latch.vos_mv (sigma) | ≤ 3 | mV | schematic |  | 1.401 | 1.362 | met |
| trim_dnl | dnl.dnl_lsb | -1 to 1 | LSB | schematic | -0.4373 to 0.3554 | -0.6118 to 0.4701 | -0.2777 to 0.2616 | met |
| model_transimpedance | model.tz_mohm | 1.5 to 2.5 | MOhm | model | 2.009 | 2.289 | 1.742 | met |
| model_supply_current | model.i_run_ua | ≤ 160 | uA | model | 122.2 |  |  | met |
| dem_timing | dem.lag_ns | -20 to 20 | ns | extracted | 0.64 | 0.753 | 0.6 | met |
| bb_sensitivity | bb.sens_mv_ff | 5.8 to 9.6 | mV/fF | extracted | 7.564 | 7.442 | 7.336 | met |
| bb_offset | bb.vos_mv | -10 to 10 | mV | extracted | -0.01655 | 0.122 | 0.0005105 | met |
| bb_ripple | bb.ripple_pct | ≤ 1 | % | extracted | 0.2255 | 0.3589 | 0.3437 | met |
| bb_settling | bb.t_settle_us | ≤ 60 | us | extracted | 41.25 | 55.5 | 31.46 | met |
| bb_hold | bb.hold_mv | -5 to 5 | mV | extracted | 0.02657 | 0.02651 | 0.03807 | met |
| lpf_offset | lpf.vos_mv | -10 to 10 | mV | extracted | -2.852 to 3.574 | -2.728 to 3.801 | -2.756 to 3.576 | met |
| lpf_cutoff | lpf.fc_khz | 28 to 50 | kHz | extracted | 37.29 | 29.04 | 48.1 | met |
| lpf_rejection | lpf.rej_db | ≥ 54 | dB | extracted | 62.56 | 69.39 | 55.7 | met |
| lpf_peaking | lpf.peak_db | ≤ 0.5 | dB | extracted | 0.188 | 0.2673 | 0.1279 | met |
| lpf_phase_margin | lpf_loop.pm_dm_deg | ≥ 45 | deg | extracted | 78.94 | 84.32 | 71.56 | met |
| lpf_cm_phase_margin | lpf_loop.pm_cm_deg | ≥ 45 | deg | extracted | 60.03 | 62.79 | 57.32 | met |
| lpf_ota_gain | lpf_loop.ota_gain_db | ≥ 60 | dB | extracted | 64.71 | 65.78 | 63.86 | met |
| lpf_ota_gbw | lpf_loop.gbw_mhz | ≥ 2 | MHz | extracted | 4.916 | 3.28 | 7.14 | met |
| bb_noise | bbnoise.cn_zf | ≤ 150 | zF/rtHz | extracted | 153.7 | 151.4 | 160.5 | missed |

Run: CI's clean-clone run at commit 8c423f2 on 2026-12-24 (.ci/run with an empty HOME, exit 0; the spec check of signoff/gurmic.toml complete in 2080 s, SIGNOFF OPEN with only bb_noise open). Generated by doc/datasheet_table.py from that run's spec/values.csv; a range spans the mismatch samples or the supplies of a corner. Each view is read from the decks of the row's own runs.
<!-- characteristics: end -->

The logic and flow rows are one run each, which signoff files under tt: the slack is the worst of
the slow and fast Liberty corners with a 5% derate (setup 247.2 ns at slow, hold 0.115 ns at fast),
and the logic's bench runs around the real-number model. pd and wake hold the routed logic with its
extracted wire capacitance at transistor level. pd_car, which lets en fall in RUN while car is high
and holds car high, co-simulates the logic as chan does and averages the supply current 8 to 10 us
after en fell. The chan runs also print the found code (31
without mismatch), the input common-mode error at the end of PRE, the bridge drivers' skew
(`drv_skew_ns`) and the input common mode's largest excursion from V_CM over RUN (`cm_exc_mv`).
The offset after calibration leans positive because the search keeps a bit while the output is
still positive, so it ends on the largest code that leaves a positive residual.

<!-- crossings: begin -->
Corner crossings (`doc/crossings.md`, `make crossings` at commit 7699d90 (clean tree) on 2026-12-23, each row's view as read from its runs' decks): every locked row run there is met at the 8 crossings. The rows that are not run at the crossings are listed there.
<!-- crossings: end -->

## Baseband path

The TIA's output is a pulse at every carrier edge whose area carries the bridge's change. Four
transmission gates (`gurmic_demod`) pass it straight while dem = run·car is high and crossed while
it is low, so every pulse is rectified with the sign of delta. dem and demb come from a second pair
of final inverters beside the bridge drivers, and they cross within 0.6 to 0.8 ns of excp and excn
at every corner (row `dem_timing`). The filter (`gurmic_lpf`) is a rhigh-cmim pole followed by a
fully differential multiple-feedback biquad on one two-stage OTA whose CMFB takes the TIA's V_CM at
a gate, so no DC flows through its network. Its resistors carry the TIA's gain-trim code, so its
cut-off follows the trimmed sheet resistance (the untrimmed network spread from 24.9 to 64.5 kHz,
design note 67). Both capacitor pairs are shorted until run, so the search cannot move the
baseband. The filter draws 8.9 uA at tt from its own 1 uA reference, and its cap_cmim takes about
37,800 um^2.

The baseband figures of CI's clean-clone run at commit a091171 are given in the following table
(TIA core extracted, the demodulator and filter schematics). The same rows stand in the results
table above.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| bb.sens_mv_ff, sensitivity (mV/fF) | 7.56 | 7.44 | 7.34 | 5.8 to 9.6 |
| bb.vos_mv, offset (mV) | -0.016 | 0.122 | 0.001 | -10 to 10 |
| bb.ripple_pct, of full scale | 0.23 | 0.36 | 0.34 | 1 |
| bb.t_settle_us, step to 1% (us) | 41.3 | 55.5 | 31.5 | 60 |
| lpf.fc_khz, cut-off (kHz) | 37.3 | 29.0 | 48.1 | 28 to 50 |
| lpf.rej_db at 400 kHz (dB) | 62.6 | 69.4 | 55.7 | 54 |
| lpf.vos_mv, 16 samples a corner (mV) | -2.85 to 3.80 over all | | | -10 to 10 |
| lpf_loop.pm_dm_deg / pm_cm_deg | 78.9 / 60.0 | 84.3 / 62.8 | 71.6 / 57.3 | 45 |
| lpf_loop.ota_gain_db / gbw_mhz | 64.7 / 4.92 | 65.8 / 3.28 | 63.9 / 7.14 | 60 / 2 |
| bbnoise.cn_zf (zF/rtHz, estimate) | 153.7 | 151.4 | 160.5 | 150 |

The noise row is an estimate: the TIA's output noise from .noise is folded from the carrier's odd
harmonics with weight 8/(pi^2 k^2), the filter's own sources are read at 1 kHz and referred to its
input, and the sum is referred to the bridge through 4·Z_d·V_car·f_car. Its split in zF/rtHz at
tt, slow and fast is TIA 103.9, 98.9 and 109.7, filter resistors 77.3, 74.7 and 82.0, filter OTA
82.4, 86.4 and 83.5, and demodulator switches 7.4, 9.0 and 6.7. The row is missed by 1 to 7%, and
stands in `signoff/pending` after three recorded attempts (design notes 84 to 86): the OTA's share
is mostly the flicker of its first-stage PMOS loads, which can grow only with a CMFB that does not
act through their gates.

## Tools this project needs

- `signoff`, the sign-off command of this machine. It is the project's sign-off: its last line is
  the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
  failed stands in `signoff/pending`.
- ngspice 45 with the kit's OSDI models and d_cosim (ivlng), Icarus Verilog 13, Yosys, the stock
  OpenROAD flow (ORFS at `$FLOW_HOME`, with `openroad`), Magic (the drawn core), Netgen and KLayout
  (the sign-off's LVS and DRC, and the layout picture), GNU make, python3 with KLayout's module.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- matplotlib, for the curves (`make curves`, `make model-stats`) and their unit tests; `.ci/run`
  installs it from PyPI where it is missing.

## Commands

| command | what it does |
|---|---|
| `make` | builds and runs the whole channel at tt (`signoff sim ... chan --corner tt`); not a sign-off |
| `make build` | the logic for co-simulation, its synthesised netlist, the logic through the stock flow (`flow/run.sh`, about a minute on one core) with its routed netlist as SPICE with the extracted wire capacitance, and the drawn core's GDS |
| `make test` | the test command, which CI runs through `.ci/run`: build, the project's unit tests, `make logic`, then `signoff run` on each configuration in `signoff/` |
| `make logic` | the logic's Icarus bench on the RTL, the synthesised and the routed netlist, and the bench around the channel model |
| `make model-stats` | 10,000 model wake-ups a corner from a sign-off run's spreads, with the baseband offset and linearity (`doc/model_stats.md`, the offset histogram), outside CI |
| `make curves` | the datasheet's curves from the benches at the three corners, outside CI, about 5 minutes on two cores |
| `make crossings` | each block's shortest bench at the corners that cross the locked ones (`doc/crossings.md`), outside CI, about 80 minutes with the baseband benches (not run since they were added); it fails while a row is missed there |
| `make plot` | the layout picture from the built GDS |
| `make pair-caps` | the extracted capacitance of each differential pair of the drawn core, with its area and device count, into the README's layout section |
| `make currents` | the current table below from the start, op and chan benches at tt, 1.2 V |
| `make flow-cells` | the routed logic's cell counts for the datasheet, from a flow run of its own |

## Files

The project's files are listed in the following table.

| folder | contents |
|---|---|
| `cells/` | the leaf blocks `gurmic_bias`, `gurmic_tia`, `gurmic_dac`, `gurmic_latch`, `gurmic_pgate`, `gurmic_aon`, `gurmic_demod`, `gurmic_lpf`, the analog top `gurmic_afe` and its estimated wire loads `gurmic_afe_wires`, one SPICE subcircuit a file |
| `layout/` | the drawn TIA core (`gurmic_tia.tcl`, Magic with the kit's generators), `mend_gds.py`, `plot_layout.py`, `pair_caps.py` |
| `rtl/` | the logic `gurmic_ctrl.sv` |
| `model/` | the real-number model `gurmic_model.sv` around the logic, its runner and `model_stats.py` |
| `flow/` | the stock flow's configuration, `run.sh`, the flow bench's `flow_report.py`, the synthesis script and `netlist_spice.py` |
| `benches/` | the decks, the bridge (static and stepped) and ADC-input fixtures, the gain-trim codes, the logic's co-simulation wrapper, the post scripts `chan_post.py`, `bb_post.py`, `lpf_post.py` and `bbnoise_post.py`, the model bench, the crossing corners and their report |
| `signoff/` | the channel's configuration, the power-down configuration at the mixed process corners `gurmic_leak.toml`, the drawn core's `gurmic_tia.toml`, the locked rows, the pending list |
| `tests/` | unit tests of every measurement and report script, the logic's benches, planted faults, cases |
| `doc/` | datasheet, design review table, design notes, crossings, model statistics, curves and their scripts |

## Layout

The TIA core (amplifier and both feedback networks, 124 schematic devices) is drawn by hand
placement of the kit's generators in `layout/gurmic_tia.tcl`, around one placement table and one
track table (net to Metal3 x and Metal4 y). S1's pair is a cross-quad with dummies, S2 and the
CMFB pair are D AA BB BB AA D in 1 um fingers with their dummies on the tail, S3 is interleaved,
the two R_F strings are interleaved segment by segment between a shield and the dummies' rail,
and C_M is four matched cmim units a side. The two outputs and their C_M blocks are mirrored about
one gap, with C_s and the V_CM capacitor beside them so that no track passes under either block.
`signoff run signoff/gurmic_tia.toml` passes DRC, LVS and extraction and the transimpedance row on
the extraction. The picture is made from the built GDS.

![drawn TIA core](doc/gurmic_tia_layout.png)

<!-- layout: begin -->
The table gives the extracted capacitance of each differential pair of the drawn core. A net's capacitance is the sum of every extracted capacitor on it, to the substrate, the supplies and the other nets, the pair's own coupling counted on both. The difference is given in percent of the pair's mean, and the aim is 5% or 2 fF.

| pair | net a | net b | a (fF) | b (fF) | a − b (fF) | difference (%) | within 5% or 2 fF |
|---|---|---|---|---|---|---|---|
| inp / inn | inp | inn | 18.59 | 18.15 | +0.44 | 2.4 | yes |
| outp / outn | outp | outn | 62.74 | 64.11 | -1.38 | 2.2 | yes |
| fbp / fbn | fbp | fbn | 16.61 | 16.65 | -0.04 | 0.2 | yes |
| l1p / l1n | l1p | l1n | 19.86 | 19.47 | +0.39 | 2.0 | yes |
| x2p / x2n | xamp_x2p | xamp_x2n | 10.19 | 9.75 | +0.44 | 4.4 | yes |
| za / zb | xamp_za | xamp_zb | 20.67 | 19.86 | +0.81 | 4.0 | yes |
| cpa / cpb | xamp_cpa | xamp_cpb | 16.64 | 16.62 | +0.02 | 0.1 | yes |
| f8a / f8b | xfba_f8 | xfbb_f8 | 26.62 | 27.34 | -0.72 | 2.7 | yes |
| s3a / s3b | xfba_s3 | xfbb_s3 | 17.40 | 18.28 | -0.88 | 4.9 | yes |
| s2a / s2b | xfba_s2 | xfbb_s2 | 14.66 | 15.89 | -1.23 | 8.0 | yes |
| s1a / s1b | xfba_s1 | xfbb_s1 | 15.83 | 17.47 | -1.64 | 9.9 | yes |
| g3b a / b | xfba_g3b | xfbb_g3b | 2.93 | 2.97 | -0.04 | 1.4 | yes |
| g2b a / b | xfba_g2b | xfbb_g2b | 2.93 | 2.93 | -0.00 | 0.0 | yes |
| g1b a / b | xfba_g1b | xfbb_g1b | 2.93 | 2.93 | +0.00 | 0.0 | yes |
| g0b a / b | xfba_g0b | xfbb_g0b | 2.88 | 2.93 | -0.05 | 1.7 | yes |
| f1a / f1b | net_34_55_6 | net_35_35_6 | 1.02 | 0.63 | +0.39 | 47.3 | yes |
| f2a / f2b | net_33_75_36_31 | net_32_95_36_31 | 0.62 | 1.06 | -0.44 | 52.1 | yes |
| f3a / f3b | net_31_35_6 | net_32_15_6 | 1.08 | 0.63 | +0.45 | 53.1 | yes |
| f4a / f4b | net_30_55_36_31 | net_29_75_36_31 | 0.62 | 1.05 | -0.44 | 52.1 | yes |
| f5a / f5b | net_28_15_6 | net_28_95_6 | 1.08 | 0.63 | +0.45 | 53.1 | yes |
| f6a / f6b | net_27_35_36_31 | net_26_55_36_31 | 0.62 | 1.04 | -0.42 | 50.6 | yes |
| f7a / f7b | net_24_95_6 | net_25_75_6 | 1.06 | 0.63 | +0.42 | 49.9 | yes |
| sense1a / sense1b | net_73_55_71 | net_74_35_71 | 1.05 | 0.62 | +0.43 | 51.3 | yes |
| sense2a / sense2b | net_75_95_122_88 | net_75_15_122_88 | 0.63 | 1.08 | -0.45 | 52.7 | yes |
| sense3a / sense3b | net_76_75_71 | net_77_55_71 | 1.06 | 0.62 | +0.44 | 52.8 | yes |
| sense4a / sense4b | net_79_15_122_88 | net_78_35_122_88 | 0.63 | 1.03 | -0.40 | 48.3 | yes |
| sense5a / sense5b | net_79_95_71 | net_80_75_71 | 1.07 | 0.63 | +0.44 | 52.0 | yes |

27 pairs, 0 outside the aim. The largest difference is -1.64 fF (s1a / s1b, 9.9%), the largest in percent 53.1% (f5a / f5b, +0.45 fF).
The core: area 23,529 um^2 (bounding box), 124 schematic devices, drawn as 294 instances (each finger and resistor piece counted) of which 26 are dummies.

Run: `make pair-caps` at commit 2cd14a9 (clean tree) on 2026-12-23, extracted layout (build/extracted/gurmic_tia.spice).
<!-- layout: end -->

The drawn core is compared with its schematic in the following table (tt / slow / fast). The
extracted figures are from CI's clean-clone run at commit 99ad408 (below), the schematic ones from
`signoff sim signoff/gurmic.toml BENCH --corner tt,slow,fast --samples 0 --schematic` at commit
e180314 on 2026-12-23, whose circuits and layout are those of 99ad408.

| figure | extracted core | schematic |
|---|---|---|
| ac.tz_mohm | 2.013 / 2.293 / 1.745 | 2.008 / 2.289 / 1.741 |
| ac.bw_mhz | 1.660 / 1.267 / 2.043 | 1.632 / 1.254 / 1.966 |
| loop.pm_dm_deg | 57.1 / 56.8 / 58.0 | 58.6 / 58.1 / 60.1 |
| loop.pm_cm_deg | 80.8 / 83.3 / 78.0 | 78.7 / 81.3 / 77.0 |
| loop.pm_cal_deg | 70.6 / 68.7 / 74.2 | 71.6 / 69.8 / 75.6 |
| noise.in_fa | 95.5 / 83.0 / 111.4 | 95.4 / 82.8 / 111.3 |

The extraction's wiring lowers the differential loop's crossover and costs 1.3 to 2.2 deg of its
margin.

## Real-number model

`model/gurmic_model.sv` holds the channel's equations around the real `rtl/gurmic_ctrl.sv`: the
closed-loop transimpedance from R_F, C_F, C_in and a three-pole open-loop gain, the trim step
through the same loop with R_p during calibration, the DAC unit by unit, the latch with its offset,
the bias start as a delay and the supply current by state. Its command bench
(`benches/model_bench.py`) takes every parameter from block runs at the same corner (the core's
loop broken at its feedback ports, the feedback network, the trim step in both states, the bias
start) and never from the closed-loop figure. It then compares the model's transimpedance at
200 kHz with the ac deck's, as the following table gives (CI's clean-clone run at commit a091171,
extracted core). The model's idle currents come from a 40 us transient from power-up
(`benches/model_idle.sp`).

| figure | tt | slow | fast |
|---|---|---|---|
| model.tz_mohm (model) | 2.009 | 2.289 | 1.742 |
| ac.tz_mohm (extracted) | 2.011 | 2.290 | 1.743 |
| model.tz_err_pct | -0.073 | -0.044 | -0.062 |
| model.bw_mhz (model) against ac.bw_mhz | 1.658 / 1.624 | 1.237 / 1.237 | 2.022 / 1.993 |
| model.i_run_ua (model), the supply current in RUN | 122.2 | 65.5 | 238.3 |
| model.bb_sens_mv_ff (model) against bb.sens_mv_ff | 7.63 / 7.56 | 7.59 / 7.44 | 7.37 / 7.34 |

`make model-stats` runs 10,000 model wake-ups a corner with the raw offset, latch offset and DAC
unit mismatch drawn from the spreads of CI's transistor runs (rows offset_raw, latch_offset_sigma,
latch_offset_sigma_corners and trim_dnl) and the trim step from the model bench. Every wake-up
meets the calibrated-offset and settling limits at every corner (worst offset 0.85 mV at slow,
longest settling 21.2 µs), and 11 in 10,000 at slow lie outside the project's search bound of
−2.8 to +1.8 codes (worst −2.89 codes). The baseband offset over 1,000 wake-ups a corner has a
sigma of 2.0 to 2.1 mV and stays within 6.7 mV, inside ±10 mV at every wake-up, and the five-level
linearity is within 1.3e-4 % of full scale (`doc/model_stats.md`, model figures, run by
`make model-stats` at commit e1a9669 on the spec/values.csv of CI's clean-clone run at a091171).

Behind the TIA the model holds the demodulator and the filter. The demodulator passes the TIA's
output straight while dem = run·car = 1 and crossed while dem = 0, and the filter is a real pole
followed by a biquad, with the filter's own offset added at its output:

```
vd        = +(V(outp) - V(outn)) while dem = 1, -(V(outp) - V(outn)) while dem = 0
x_p'      = w_p (G vd - x_p)
x_b'      = w_0 v_b
v_b'      = w_0 (x_p - x_b - v_b / q)
bbp - bbn = x_b + V_os,lpf
```

Here w_p = 2π lpf.pole_khz, w_0 = 2π lpf.f0_khz, q = lpf.q and G = lpf.gain_vv, all taken from the
lpf deck at the same corner. The states rest at zero while run = 0, and bbp and bbn are given
about V_CM. The model bench runs the lpf deck and fails when it is missing. It then holds the model
at −10 and +10 fF, each level for twelve of the filter's slowest time constants, and prints the
figures in the following table beside the transimpedance figures.

| figure | meaning |
|---|---|
| model.bb_sens_mv_ff | whole-period means of bbp − bbn at +10 and −10 fF, their difference divided by 20 fF |
| model.bb_vos_mv | the two means' average, the TIA's residual offset after the trim chopped, without the filter's own |
| model.bb_ripple_mv | peak-to-peak ripple of bbp − bbn over the last carrier period at +10 fF |
| model.lpf_pole_khz, lpf_f0_khz, lpf_q, lpf_gain_vv | the filter's parameters as read from the lpf deck |

`make model-stats` adds two runs a corner to the 10,000 wake-ups. The first holds 1,000 wake-ups at
zero deflection from the release on, with the filter's offset drawn from the lpf_offset row's
samples, for the baseband offset. The second holds 100 wake-ups at −10, −5, 0, +5 and +10 fF for the
five-level linearity, the largest deviation from the least-squares line in percent of the line's
span. The model's TIA, demodulator and filter are linear, so that figure bounds the model's
settling and ripple residue and not the transistors' compression.

## CI time

With the baseband path, CI's clean-clone run at commit a091171 on 2026-12-23 spent 1977 s on the
spec check of `signoff/gurmic.toml` alone, against the plan's 30 minutes for the whole of CI (an
open item in `signoff/pending`). signoff starts runs in the order of the rows, so the wake runs
(about 10 minutes each) and the bb runs (about 6) start only after every locked row's runs and end
the check; chan and trim became about 16% slower with the demodulator and filter as the TIA's
load. That run ended in SIGNOFF FAIL on one planted fault, mended at commit 471007b (design note
89). Before the baseband path, CI's run at commit 99ad408 took 1503 s in all with SIGNOFF PASS on
the three configurations. The last clean-clone run, at commit e1a9669 (the final circuits and CI
code), ended in exit 0 after 2907 s with other jobs sharing the cores: SIGNOFF OPEN on
`signoff/gurmic.toml` with only `bb_noise` open and all six faults caught, and SIGNOFF PASS on
`signoff/gurmic_leak.toml` and `signoff/gurmic_tia.toml`. With the pd_car rows added, CI's
clean-clone run at commit 8c423f2 on 2026-12-24 ended in exit 0 after 2585 s, 2080 s of it on the
spec check of `signoff/gurmic.toml`, with the same three verdicts.

## Current table (tt, 1.2 V)

One table, as the design review's R8 asks.

<!-- currents: begin -->
Block currents at tt, 1.2 V and 27 C, from `make currents` at commit e1a9669 (clean tree) on 2026-12-23. The bias current comes from the start bench, the core's branches and the trim DAC from the op bench, and the whole channel from chan.idd_ua with the clock stopped and the carrier running. The view of each bench, read from its deck, is in the last column. The latch, the logic, the always-on cells and the demodulator draw current only while they switch, and their share is what chan leaves over.

| block | current | bench | view |
|---|---|---|---|
| bias (beta multiplier, start-up, 7 outputs) | 11.5 uA | start | schematic |
| TIA core: S1 42.3, S2 9.6, S3 31.8, CMFB 7.9, V_CM generator 4.6 | 96.2 uA | op | schematic |
| trim DAC (63 units of 0.088 uA) | 5.6 uA | op | schematic |
| baseband filter (OTA, CMFB; its 1 uA reference is in the bias) | 8.9 uA | op | schematic |
| latch, logic, always-on cells, demodulator (chan less the above) | 1.2 uA | chan, op, start | mixed |
| whole channel, chan.idd_ua | 123.3 uA (limit 160) | chan | extracted |
<!-- currents: end -->

At fast the bias currents, which are PTAT over an rhigh resistor at its bcs corner, are 1.9 times
the typical ones, and the channel draws 240 uA (chan at fast, 1.32 V, CI's run at a091171); no row
limits the current there.

## Open items

`signoff/pending` holds two entries. The row `bb_noise` is missed by 1 to 7% at every corner (an
estimate, above), after three recorded attempts. The plan's 30 minutes of CI is not met: the spec
check alone took 2080 s in CI's run at commit 8c423f2, because the wake and bb runs start only
after every locked row's runs. Seven planted faults are in, each caught in CI: a start-up slip in
the bias (by `start`), R_B drawn at half length in the bias (by the model's own supply current,
`model_supply_current`), the latch's inputs swapped in the analog top (by `search_typical`), a
search that waits half a cycle instead of two and a half (by the logic's benches), R_F's fixed
segments drawn at half length (by the model's own transimpedance, `model_transimpedance`), the
filter's two capacitor banks swapped (by `lpf_cutoff`, 27.5 kHz at slow), and in the drawn core's
configuration one S3 finger strapped to the wrong output (by LVS). The demodulator and the filter
are schematics only, and `make crossings` has not been run since they were added.
