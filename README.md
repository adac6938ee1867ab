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
`gurmic_pgate.sp`, `gurmic_aon.sp` (leaf blocks) and `gurmic_afe.sp` (the analog top);
`layout/gurmic_tia.tcl` (the drawn TIA core, a Magic script from the kit's generators, with
`mend_gds.py` and `plot_layout.py`); `rtl/gurmic_ctrl.sv` (logic); `benches/` (decks, the bridge and
next-stage fixtures `bridge.inc`, the gain-trim code `gain_trim.inc`, the logic's co-simulation
wrapper `ctrl.inc`, `chan_post.py`, which measures the whole channel's waveforms, and the crossing
corners `crossings.toml` with their report `crossings_report.py`); `signoff/` (the channel's
configuration, the drawn core's `gurmic_tia.toml`, the locked rows, the pending list); `tests/` (the
measurements' tests, the logic's bench, planted faults); `doc/` (design review table, design notes,
crossings, the layout picture).

## Tools this project needs

- `signoff`, the sign-off command of this machine. It is the project's sign-off: its last line is
  the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
  failed stands in `signoff/pending`.
- ngspice 45 with the kit's OSDI models and d_cosim (ivlng), Icarus Verilog 13, Yosys (synthesis of
  the logic to kit cells), Magic (the drawn core), Netgen and KLayout (the sign-off's LVS and DRC,
  and the layout picture), GNU make, python3 with KLayout's module.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

## Commands

- `make` builds everything and runs the whole channel at the typical corner
  (`signoff sim signoff/gurmic.toml chan --corner tt --samples 0`), printing its figures. Not a sign-off.
- `make build` builds from source: the logic for co-simulation, its synthesised netlist as SPICE,
  and the drawn core's GDS (`make layout`, a few seconds).
- `make test` is the test command (CI runs it through `.ci/run`): it builds from source, runs the
  project's own tests (the measurements against known answers, and the logic's self-checking
  Icarus bench on the RTL and on the synthesised netlist with the kit's cell models), then
  `signoff run` whole on each configuration in `signoff/`.
- `make crossings` (outside CI, about 30 minutes on two cores) runs each block's shortest bench
  once at the corners that cross the locked ones and writes `doc/crossings.md`; it fails while a
  row is missed there. `make plot` remakes `doc/gurmic_tia_layout.png` from the built GDS.

## Results

The figures below are from the `.ci/run` of a clean clone on 2026-12-23 (its
`build/signoff/gurmic/spec/values.csv`; verdict SIGNOFF OPEN on `signoff/gurmic.toml`, SIGNOFF PASS
on `signoff/gurmic_tia.toml`). The TIA core is simulated from its drawn and extracted layout in
every bench that instantiates it (ac, loop, noise, trim, dac, chan, pd, wake); the bias, DAC,
latch, power gate, always-on cell and analog top are schematics. The column "view" says which:
"extracted core" means the core extracted and the rest schematic, "schematic" a figure read on the
core's schematic subcircuits. Each corner uses its gain-trim code from `benches/gain_trim.inc`
(tt 9, slow 14, fast 0). Corners: tt (tt, 1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, -20 C),
fast (ff, bcs passives, 1.32 V, 85 C).

| row | figure | limit | view | tt | slow | fast | status |
|---|---|---|---|---|---|---|---|
| transimpedance | ac.tz_mohm | 1.5 to 2.5 MOhm | extracted core | 2.014 | 2.293 | 1.746 | met |
| bandwidth | ac.bw_mhz | >= 1 MHz | extracted core | 1.661 | 1.259 | 2.060 | met |
| phase_margin | loop.pm_dm_deg | >= 45 deg | extracted core | 58.2 | 58.4 | 58.5 | met |
| cm_phase_margin | loop.pm_cm_deg | >= 45 deg | extracted core | 82.1 | 84.3 | 79.7 | met |
| cal_phase_margin | loop.pm_cal_deg | >= 45 deg | extracted core | 71.8 | 70.2 | 74.8 | met |
| noise (stretch 150) | noise.in_fa | <= 250 fA/rtHz | extracted core | 95.6 | 83.0 | 111.5 | met, stretch met (.noise estimate) |
| offset_calibrated | chan.vos_cal_mv, 16 samples | -15 to 15 mV | extracted core | -0.02 to 0.73 | -0.23 to 0.60 | -0.01 to 0.59 | met |
| offset_raw (reported) | trim.vos_raw_mv, 40 samples | none | extracted core | -2.47 to 3.51 | -2.48 to 3.53 | -2.49 to 3.57 | reported |
| settling, 1.08 / 1.32 V | chan.t_settle_us | <= 25 us | extracted core | 16.82 / 16.72 | 16.66 / 16.60 | 16.60 / 16.54 | met |
| supply_current | chan.idd_ua | <= 160 uA at tt | extracted core | 126.3 | | | met |
| powerdown_current, 85 C | pd.ipd_na | <= 200 nA | extracted core | 29.1 | 7.2 | 136.8 | met, synthesised (not routed) logic behind the header |
| function_typical | chan.zq_mohm | 1.8 to 2.2 MOhm at tt | extracted core | 1.999 | | | met |
| function | chan.zq_mohm | 1.5 to 2.5 MOhm | extracted core | 1.999 | 2.273 | 1.736 | met |
| latch_offset_sigma | latch.vos_mv, 40 samples | sigma <= 3 mV | schematic | 1.38 | | | met |
| trim_range | trim.vos_over_range, 40 samples | sigma <= 0.25 | extracted core | 0.104 | 0.120 | 0.085 | met |
| trim_lsb | dac.lsb_mv | <= 3 mV | extracted core | 0.437 | 0.377 | 0.564 | met |
| bias_startup, 1.08 / 1.32 V | start.t_bias_us | <= 5 us | schematic | 0.29 / 0.41 | 0.51 / 0.56 | 0.15 / 0.26 | met |
| wakeup_reset (project row) | wake.bad_wakeups | 0 | extracted core | 0 | 0 | 0 | met, synthesised logic at transistor level |
| headroom (project row), 1.08 / 1.32 V | op.headroom_mv | >= 50 mV | schematic | 76 / 106 | 89 / 123 | 61 / 92 | met |
| settling_en_before_clock (project row) | chan.t_settle_us, EN 10 ns before a clock edge, 1.08 V | <= 25 us | extracted core | | 16.67 | | met |
| cal_op_settled (project row) | loop.cal_op_err_mv | <= 1 mV | extracted core | 0.0005 | 0.0062 | 0.0004 | met |
| search (project row) | chan.search_err_codes, 16 samples | -2.8 to 1.8 codes | extracted core | -1.56 to 0.02 | -1.79 to 0.37 | -1.12 to -0.03 | met |
| search_typical (project row) | chan.search_err_codes | -2.8 to 1.8 codes at tt | extracted core | -0.49 | | | met |
| latch_offset_sigma_corners (project row) | latch.vos_mv, 40 samples | sigma <= 3 mV | schematic | | 1.41 | 1.38 | met |
| trim_dnl (project row) | dnl.dnl_lsb, 16 samples | -1 to 1 LSB | schematic | -0.39 to 0.43 | -0.54 to 0.58 | -0.25 to 0.29 | met |
| logic_reset | logic.x_outputs | 0 | RTL in Icarus | 0 | | | met (the synthesised netlist too: x_outputs_gates 0) |
| model_agreement | model.tz_err_pct | -3 to 3 % | | | | | pending: model not built |
| logic_bench, logic_routed, setup and hold slack | logic.failures, flow.* | | | | | | pending: model bench and flow not built |

What else the chan runs print (same CI run, over every chan run): the found code (31 without
mismatch), the input common-mode error at the end of PRE (-9.6 to -0.6 mV), the bridge drivers'
skew (`drv_skew_ns`, -0.11 to 0.18 ns) and the input common mode's largest excursion from V_CM over
RUN (`cm_exc_mv`, -52 to +29 mV, the static common mode included). The offset after calibration
leans positive: the search keeps a bit while the output is still positive, so it ends on the
largest code that leaves a positive residual, between 0 and one step.

The drawn core against its schematic (tt / slow / fast): the extracted figures are the CI run's
above, the schematic ones come from `signoff sim signoff/gurmic.toml BENCH --corner C --schematic`
run on the same commit.

| figure | extracted core | schematic |
|---|---|---|
| ac.tz_mohm | 2.014 / 2.293 / 1.746 | 2.007 / 2.287 / 1.741 |
| ac.bw_mhz | 1.661 / 1.259 / 2.060 | 1.616 / 1.238 / 1.947 |
| loop.pm_dm_deg | 58.2 / 58.4 / 58.5 | 60.2 / 60.1 / 61.5 |
| loop.pm_cm_deg | 82.1 / 84.3 / 79.7 | 78.7 / 81.1 / 77.6 |
| loop.pm_cal_deg | 71.8 / 70.2 / 74.8 | 73.1 / 71.5 / 76.8 |
| noise.in_fa | 95.6 / 83.0 / 111.5 | 95.4 / 82.8 / 111.3 |

The extraction's wiring lowers the differential loop's crossover and costs 2 to 3 deg of its margin.

Corner crossings (`doc/crossings.md`, `make crossings` on 2026-12-23, extracted core): every
locked row is met at the six crossings at 1.08 V (least phase margin 53.2 deg at ss, 85 C, bcs
passives); the project's headroom row is missed at two of them (31.5 and 43.7 mV against 50 mV,
design note 32), and that stands in `signoff/pending`.

## Layout

The TIA core (amplifier and both feedback networks, 118 devices) is drawn by hand placement of the
kit's generators in `layout/gurmic_tia.tcl`: S1's pair as a cross-quad with dummies, S2 and the
CMFB pair ABBA, S3 interleaved, the two R_F strings interleaved segment by segment with end
dummies, C_M as four matched cmim units a side, substrate rings around each pair. It measures
23,984 um^2; `signoff run signoff/gurmic_tia.toml` passes DRC, LVS and extraction (1,254 fF of
wiring) and the transimpedance row on the extraction. The picture is made from the built GDS.

![drawn TIA core](doc/gurmic_tia_layout.png)

## CI time

`.ci/run` in a clean clone on this machine's 8 cores: 1518 s wall in all, of which the sign-off's
spec check on `signoff/gurmic.toml` took 1393 s (377 runs, 8 at a time: 58 chan, 120 trim, 120
latch, 48 dnl and the rest), its faults 89 s and the drawn core's configuration about 20 s. The
slowest single runs are the three wake runs (about 6 minutes each with every core busy); chan
takes up to 2 minutes.

## Current table (tt, 1.2 V)

One table, as the design review's R8 asks. Block currents from `signoff sim signoff/gurmic.toml
start --corner tt --at vdd=1.2` (bias) and `op` likewise (core, schematic subcircuits), the total
from `chan.idd_ua` in the CI run (clock stopped, carrier running).

| block | current |
|---|---|
| bias (beta multiplier, start-up, 6 outputs) | 11.2 uA |
| TIA core: S1 42.2, S2 9.6, S3 40.4, CMFB 10.0, V_CM generator 4.6 | 106.9 uA |
| trim DAC (63 units of 0.114 uA) | 7.2 uA |
| latch, logic, always-on cells | dynamic only (about 1 uA with the carrier running) |
| whole channel, `chan.idd_ua` | 126.3 uA (limit 160) |

At fast the bias currents, which are PTAT over an rhigh resistor at its bcs corner, are 1.9 times
the typical ones, and the channel draws 246 uA (chan at fast, 1.32 V, same CI run); no row limits
the current there.

## Open items

`signoff/pending` lists every row not met and every part of the specification not built yet: the
real-number model, its bench and its planted fault, the logic's flow and its routed netlist at
transistor level (pd and wake hold the synthesised netlist meanwhile), and the headroom missed at
two corner crossings. Four planted faults are in: a start-up slip in the bias (caught by `start`),
the latch's inputs swapped in the analog top (caught by `search_typical`), a search that waits half
a cycle instead of two and a half (caught by the logic's bench on the RTL and on the netlist), and
one S3 finger strapped to the wrong output in the layout (caught by LVS).
