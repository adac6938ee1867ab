# Gurmic

Gurmic is a fully differential transimpedance front end for a capacitive MEMS accelerometer, on
IHP SG13G2 (sg13_lv MOS, rhigh, cap_cmim only). It turns the differential charge of a capacitive
bridge into a differential voltage: 2 MOhm of transimpedance, at least 1 MHz of bandwidth, at most
160 uA, from 1.08 to 1.32 V and -20 to 85 C. At every wake-up it trims its own offset with a
six-step successive-approximation search, then releases the carrier.

Everything here is hand-written: SPICE subcircuits for the analog blocks, plain ngspice decks for the
benches, synthesisable SystemVerilog for the logic, co-simulated in ngspice through d_cosim (Icarus).

## Block diagram

```
  bench: CAR 200 kHz, CLK 2 MHz, EN
        |
        v
  gurmic_ctrl (rtl/, on the gated supply vddl) --d[5:0] cal lclk run rdy--> clamps (always on, vdd)
        ^ rst_n, cmp                                      |                       | excp = run.car
        |                                                 v                       | excn = !(run.car)
  EN -> gurmic_pgate (header vdd -> vddl)        gurmic_dac (6-bit trim)          v
  EN -> gurmic_bias (beta multiplier, 6 x 1 uA)       | l1p/l1n            bridge: 4 x 1 pF +- delta,
                 | ib_*                               v                    1 pF parasitic a side,
                 +------------------------> gurmic_tia (S1-S2-S3, R_F 1 MOhm   2 kOhm electrodes
                                            a side, C_F, gain trim g[3:0],  <-- inp/inn
                                            R_p at cal, CMFB, V_CM)        --> outp/outn --> 0.5 pF
                                                      |                              next stage
                                                      +--> gurmic_latch (StrongARM) --> cmp
```

Files: `cells/gurmic_bias.sp`, `gurmic_tia.sp`, `gurmic_dac.sp`, `gurmic_latch.sp`,
`gurmic_pgate.sp` (leaf blocks) and `gurmic_afe.sp` (the analog top: blocks, always-on reset,
clamps and bridge drivers from kit cells); `rtl/gurmic_ctrl.sv` (logic); `benches/` (decks, the bridge
and next-stage fixtures `bridge.inc`, the gain-trim code `gain_trim.inc`, the logic's co-simulation
wrapper `ctrl.inc`, and `chan_post.py`, which measures the whole channel's waveforms);
`signoff/` (configuration, the locked rows, the pending list); `tests/` (the measurement's tests, the
logic's bench, planted faults); `doc/` (design review table, design notes).

## Tools this project needs

- `signoff`, the sign-off command of this machine. It is the project's sign-off: its last line is
  the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
  failed stands in `signoff/pending`.
- ngspice 45 with the kit's OSDI models and d_cosim (ivlng), Icarus Verilog 13, Yosys (synthesis of
  the logic to kit cells for the power-down bench), GNU make, python3.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

## Commands

- `make` builds the logic for co-simulation and runs the whole channel at the typical corner
  (`signoff sim signoff/gurmic.toml chan --corner tt --samples 0`), printing its figures. Not a sign-off.
- `make test` is the test command (CI runs it through `.ci/run`): it builds the logic from source,
  runs the project's own tests (the chan measurement against known answers, and the logic's
  self-checking Icarus bench), then `signoff run` whole on each configuration in `signoff/`.

## Results

All figures below are from the schematic (no block is drawn yet), from the `signoff run
signoff/gurmic.toml` that `.ci/run` made in a clean clone on 2026-12-22 (its
build/signoff/gurmic/spec/values.csv; verdict SIGNOFF OPEN), with each corner's
gain-trim code from `benches/gain_trim.inc` (tt 9, slow 14, fast 0). Corners: tt (tt, 1.2 V, 27 C),
slow (ss, wcs passives, 1.08 V, -20 C), fast (ff, bcs passives, 1.32 V, 85 C).

| row | figure | limit | tt | slow | fast | status |
|---|---|---|---|---|---|---|
| transimpedance | ac.tz_mohm | 1.5 to 2.5 MOhm | 2.007 | 2.287 | 1.741 | met |
| bandwidth | ac.bw_mhz | >= 1 MHz | 1.62 | 1.24 | 1.95 | met |
| phase_margin | loop.pm_dm_deg | >= 45 deg | 60.5 | 60.4 | 61.8 | met |
| cm_phase_margin | loop.pm_cm_deg | >= 45 deg | 78.4 | 80.7 | 77.4 | met |
| cal_phase_margin | loop.pm_cal_deg | >= 45 deg | 73.2 | 71.6 | 76.9 | met |
| noise (stretch 150) | noise.in_fa | <= 250 fA/rtHz | 95.4 | 82.8 | 111.3 | met, stretch met (.noise estimate) |
| offset_calibrated | chan.vos_cal_mv, 16 samples | -15 to 15 mV | -0.04 to 0.68 | -0.10 to 0.60 | -0.09 to 0.46 | met |
| offset_raw (reported) | trim.vos_raw_mv, 40 samples | none | -3.6 to 4.3 | -3.5 to 4.2 | -3.9 to 4.5 | reported |
| settling, 1.08 and 1.32 V | chan.t_settle_us | <= 25 us | 20.5 | 20.5 | 20.5 | met |
| supply_current | chan.idd_ua | <= 160 uA at tt | 126.0 | | | met |
| powerdown_current, 85 C | pd.ipd_na | <= 200 nA | 27.3 | 6.8 | 129.0 | met, with the synthesised (not yet routed) logic netlist behind the header |
| function_typical | chan.zq_mohm | 1.8 to 2.2 MOhm at tt | 1.999 | | | met |
| function | chan.zq_mohm | 1.5 to 2.5 MOhm | 1.999 | 2.271 | 1.736 | met |
| latch_offset_sigma | latch.vos_mv, 40 samples | sigma <= 3 mV | 1.38 | | | met |
| trim_range | trim.vos_over_range, 40 samples | sigma <= 0.25 | 0.111 | 0.123 | 0.096 | met |
| trim_lsb | dac.lsb_mv | <= 3 mV | 0.44 | 0.38 | 0.57 | met |
| bias_startup, 1.08 / 1.32 V | start.t_bias_us | <= 5 us | 0.29 / 0.41 | 0.51 / 0.56 | 0.15 / 0.26 | met |
| headroom (project row), 1.08 / 1.32 V | op.headroom_mv | >= 50 mV | 70 / 110 | 84 / 123 | 54 / 83 | met |
| settling_en_before_clock (project row) | chan.t_settle_us, EN 10 ns before a clock edge, 1.08 V | <= 25 us | | 20.76 | | met |
| wakeup_reset (project row) | wake.bad_wakeups | 0 | | | | pending: the bench stops in ngspice (design note 29) |
| logic_reset | logic.x_outputs | 0 | 0 | | | met (Icarus, RTL) |
| model_agreement | model.tz_err_pct | -3 to 3 % | | | | pending: model not built |
| logic_bench, logic_routed, setup and hold slack | logic.failures, flow.* | | | | | pending: model bench and flow not built |

What else the chan runs print (tt, same run): the found code (31 without mismatch), the input
common-mode error at the end of PRE (-3.69 mV), and `search_err_codes`, the found code less the code
where a straight line through the six outputs that the latch saw crosses zero (-0.494 without
mismatch; within one code means the search landed within one code of the best).

The offset after calibration leans positive: the search keeps a bit while the output is still
positive, so it ends on the largest code that leaves a positive residual, between 0 and one step
(0.38 to 0.57 mV at the output).

## CI time

`.ci/run` in a clean clone on this machine's 8 cores: 722 s wall in all, of which the sign-off's
spec check took 702 s (58 chan runs, 120 trim runs, 40 latch runs and the rest, 8 at a time). The
slowest single run is one chan wake-up at 72 s; the next are wake (52 s, which stops early: design note 29) and pd (42 s).

## Current table (tt, 1.2 V, schematic)

One table, as the design review's R8 asks. Block currents from the blocks' own benches (`start`
for the bias, `op` for the core), the total from `chan.idd_ua` (clock stopped, carrier running).

| block | current |
|---|---|
| bias (beta multiplier, start-up, 6 outputs) | 11.1 uA |
| TIA core: S1 41.9, S2 9.6, S3 40.3, CMFB 10.0, V_CM generator 4.6 | 106.5 uA |
| trim DAC (63 units of 0.114 uA) | 7.2 uA |
| latch, logic, always-on cells | dynamic only (about 1 uA with the carrier running) |
| whole channel, `chan.idd_ua` (CI run) | 126.0 uA (limit 160) |

At fast the bias currents, which are PTAT over an rhigh resistor at its bcs corner, are 1.9 times
the typical ones, and the channel draws 245 uA (chan at fast, 1.32 V, same CI run); no row limits the current
there.

## Open items

`signoff/pending` lists every row not met and every part of the specification not built yet: the
real-number model and its bench, the logic's flow and its routed netlist at transistor level (the
power-down bench holds the synthesised netlist meanwhile), the drawn and extracted TIA core, the planted faults for the model and
the layout, and the wake-up bench of the logic at transistor level, which exists but stops in ngspice
(`doc/design_notes.md`, note 29). Two planted faults are in: a start-up slip in the bias (caught by the `start` bench) and
a search that waits half a cycle instead of two and a half (caught by the logic's bench).
