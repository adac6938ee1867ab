# Gurmic design notes

Each design failure met while building Gurmic, with its cause and its fix. Figures in notes 1 to 35
come from ngspice runs of the schematic, at the corner named; "scratch" means a bench outside the
repository, run once while designing, and not kept. Notes 36 to 41 come from the drawn core's DRC
and LVS, notes 42 to 46 from the model's bench with the core extracted, and notes 47 and 48 from
the stock flow and the wake bench on its routed netlist.

## Bias (cells/gurmic_bias.sp)

1. The core current moved 7 to 9% between 1.08 and 1.32 V (scratch, tt). Cause: the weak-inversion
   NMOS of the beta multiplier gains about 0.9 per volt of current with V_DS (drain-induced barrier
   lowering, even at L = 2 um), and one of its drains followed vdd. Fix: a cascode with a
   stacked-diode bias; now about 1% (`start` bench, `i_bias_ua` at 1.08 and 1.32 V).
2. The first cascode bias left the lower device at V_DS ~50 mV at fast, in triode. Cause: the
   cascode's gate sat one V_GS too low. Fix: the second diode at 1/8 of the cascode's current
   density, so the lower device's V_DS tracks its partner's.
3. The core current's mismatch sigma was 3.0% (scratch, 30 samples at tt). Cause: local mismatch of
   a 0.5 um wide rhigh R_B. Fix: R_B 2 um wide and PMOS units 3 um / 6 um; now 1.4%.
4. The first start-up sensor released at almost zero current at ff 85 C. Cause: a weak-inversion
   NMOS sensor has an on/off ratio of only ~20 at 85 C. Fix: a ratio comparator (a 1/8 PMOS copy
   against a copy of the core NMOS over 16 R_B) that releases at half the final current at any corner.
5. A short start-up NMOS kicked the outputs to ~15 uA at wake-up. Fix: a long series device; the
   peaks are now at most 2.1 uA.
6. PMOS units of 4 um / 8 um slowed the start to 1.1 us at fast. Fix: 3 um / 6 um units; the
   slowest start is now 0.56 us (slow, 1.32 V).

## Trim DAC (cells/gurmic_dac.sp)

7. The 63 long unit sinks leaked ~1 nA each at ff 85 C 1.32 V in power-down, 63 nA through the TIA's
   loads. Fix: a common-source switch gated by the ib_dac node, which the bias pulls to vss at en = 0.
8. The first power-down detector drew 5.5 nA of gate tunnelling current through a long PMOS
   pull-up, and a leakage-keeper version failed at the fs crossing. Fix: both replaced by the switch
   of note 7.

## TIA core (cells/gurmic_tia.sp)

9. Mirrors gave 1.9 times the intended current. Cause: a 1 um wide diode against 10 um fingers
   shifts the narrow-width threshold. Fix: the same 2 um finger width in diodes and copies.
10. The amplifier's unity-gain frequency came out ~20 times too high with C_M = 74 fF. Cause: the
    plan took A1*A2*gm3/C_M, but with Miller compensation around S3 it is S2 that integrates into
    C_M: f_T = A1*gm2/(2*pi*C_M). Fix: S2 at 10 uA and C_M = 1.55 pF a side; crossover 1.9 MHz and
    60 deg at tt (`loop`).
11. S2 left saturation at fast (-30 mV) and S3 had 45 mV at tt 1.08 V (`op`). Cause: S1, S2 and S3
    share V_GS1 + V_GS2 + V_GS3 less their V_DSsat and the 0.18 V output swing, too little with S2
    and S3 in weak inversion at ff hot. Fix: S2 W 20 -> 4 um, S3 W 10 -> 5 um, V_CM from a
    replica-to-VDD divider, 80 um S3 PMOS loads, d1 and d2 retuned; the least margin is now 54 mV
    (fast, 1.08 V).
12. Single-finger PMOS of W = 40 to 80 um gave wrong currents in the kit's PSP card (not monotonic
    above ~15 um a finger; outputs stuck at 0 V). Fix: fingers of at most 10 um.
13. Power-down leakage of the core was 118 nA at ff 85 C (scratch). Cause: a long NMOS at V_GS = 0
    leaks ~23 nA/um there, and current found a reverse path through the CMFB pair into the
    resistors' supply. Fix: a PMOS header on the resistor branches, an NMOS footer on the CMFB tail,
    the CMFB sense pair's drain to vdd, low-leakage inverters: 45 nA (scratch, operating point).
14. The first leakage fix, a PMOS switch in the CMFB diode branch, starved the CMFB at the ss/bcs,
    -20 C, 1.08 V crossing and latched the outputs at 0.11 V (Z = 1 kOhm). Fix: a short-channel
    NMOS footer in its place.
15. rhigh squares: the kit's r3_cmc card takes the effective width as w - 0.08 um (0.42 um at
    W = 0.5 um), not w - 0.04 um. R_F is counted in the model's squares, so that the gain-trim law
    (572 + (15 - g) * 27 squares) holds: 2.007 MOhm at tt with code 9 (`ac`).

## Latch (cells/gurmic_latch.sp)

18. The flip point moved 0.9 mV with the state held (hysteresis; scratch, tt). Cause: with the
    set-reset latch on the core nodes, its state changed their gate load, which reached the core
    through the first inverter's Miller charge. Fix: two inverters a side before the set-reset latch.
19. The latch NMOS pair alone gave 5.1 mV offset sigma (scratch). Cause: a strong tail (4u/0.13u)
    left the input pair in strong inversion, so its integration gain did not divide the latch pairs'
    offset. Fix: a weak tail of two short narrow devices; that pair now adds 0.3 mV.
20. Kickback of 65 mV on the inputs, briefly reversing the differential input. Cause: the same strong
    tail. Fix: the weak tail; 12 mV now.
21. Leakage with the clock low was 28 nA at fast 85 C. Fix: a stacked short tail, short narrow NMOS
    and L = 0.5 um PMOS: 4 nA.
22. The pd bench read 18 uA at fast 85 C. Cause: in power-down the NAND set-reset latch rested at its
    balance point (q = qb = 0.57 V) and its keepers conducted; nothing set its state. Fix: a third
    input on the qb NAND from the always-on reset rst_n, which clears q in power-down; the pd figure
    fell to 200 nA.

## Logic (rtl/gurmic_ctrl.sv)

23. run could rise up to 1 us into the carrier's high phase (0.88 us seen in co-simulation). Cause:
    release on one synchronised sample of car. Fix: both samples low; at most 0.5 us late.

## Channel and benches

24. chan first gave zq = 1.84 MOhm at tt against 2.01 MOhm from `ac`. Cause: the measurement took
    the excitation swing as max - min of excp, which holds the ringing of its edges (1.30 V at a
    1.2 V supply). Fix: the swing between excp's mean levels over the last 0.5 us of each half
    period; zq = 1.998 MOhm at tt.
25. ngspice's control language: a `.meas` result of the deck is not a vector that `let` can read
    after a second analysis, and a vector lives in its own plot; `<` inside `let` is read as a
    redirection; `.param ln` collides with the function ln(). The benches use control-mode `meas`,
    `set` variables and `lt`/`gt`.
26. With EN 10 ns before a rising clock edge (row `settling_en_before_clock`, slow, 1.08 V) the
    channel never woke: code 0, cal never rose. Cause: in the co-simulation the logic's registers
    start unknown, and Icarus clears a flip-flop only on an event; rst_n was low from time 0 and
    rose before the first clock edge, so no reset ever acted. In silicon the asynchronous reset holds
    the flip-flops cleared as a level while vddl comes up. Fix: the co-simulation wrapper
    (`benches/ctrl.inc`) gives the simulator one falling edge of rst_n at 1 ns to stand for that
    level; the channel then wakes and settles in 20.76 us there.
27. In power-down at ff 85 C 1.32 V the always-on glue of 1x kit cells leaked ~80 nA (scratch),
    against 20 nA budgeted for all always-on cells; the whole channel read 200.0 nA at fast (`pd`).
    Cause: each inverter with its output low leaks ~4.7 nA through its short PMOS. Fix: the glue as
    one hand-written cell (cells/gurmic_aon.sp): every off path two or three devices in series, short
    NMOS and L = 0.5 um PMOS, which leak least in this kit; 7.4 to 8.3 nA (scratch), and `pd` at fast
    129.0 nA. Its bridge drivers also give faster edges at slow (13 to 15 ns against 22 to 28 ns).
28. Gate leakage of an on NMOS does not scale with channel area in this kit's card: 4.8 nA for a
    1 um x 1 um device, 0.3 nA per um of width at L = 0.13 um (scratch, ff 85 C). Fix: NMOS that are on
    in power-down are kept narrow and short in the always-on cell.
29. The wake bench (repeated wake-ups of the synthesised logic at transistor level through the
    header) stopped in ngspice with "timestep too small", reported at node en, at clock edges after
    vddl was up. Cause: ngspice starts the step after a breakpoint at a tenth of the last one, 1 ns
    into a 2 ns clock edge; Newton then ran away on a flip-flop's internal nodes (the kit's PSP
    model has no voltage limiting) to about 1e39 V and NaN, and ngspice retried each shorter step
    from that NaN. The node name in the message was stale. `option trtol=1` alone still stopped at
    fast (7.75 us). Fix: the bench's clock as a PWL with a corner every 0.1 ns on each edge and a
    few around it, plus `option trtol=1` for the release of rst_n, which no source marks. Every
    wake-up was clean at tt, slow and fast, and in 12 runs with EN moved by 0 to 47 ns (scratch).
    It is a numerical setting of the bench: rerun it when the routed netlist goes in.

## Repairs after the first cut

30. The gate-level Icarus run of the logic's bench (synthesised netlist, kit cell models) failed 306
    of 751 checks. Cause: a race in the bench; `wait (cal === 1)` read a time that an
    `always @(posedge cal)` wrote on the same event, and gate-level evaluation ran the reader first
    (rdy and run alike). Fix: the waiting task takes the time itself. `make logic` runs the bench
    on the RTL and on the netlist, 751 of 751 in both.

31. The input common mode moved by -137 to +88 mV at every carrier edge at tt (chan, first cut). Cause:
    excp came from excn through one more inverter, 3 to 5 ns later, and its pull-up was three times
    weaker than excn's pull-down, so both bridge arms moved the same way for a few ns. Matching the
    delay alone (a transmission gate against the inverter, scratch bench of the always-on cell) left
    -82 mV, because the strength ratio remained. Fix: two equal final inverters (12 um / 0.5 um PMOS
    against two 3 um NMOS in series), driven from one node through an inverter and through a
    transmission gate of matched delay, with a cross-coupled pair between their inputs. chan now
    prints drv_skew_ns (within 0.07 ns at tt) and cm_exc_mv (-30.7 mV at tt, of which about 10 mV
    is the static input common mode). A cross-coupled pair of 2 um / 0.6 um latched and held the
    drivers; 1 um / 0.3 um is used. The cell leaks 16.3 nA in power-down at ff 85 C (7.4 nA before).
32. At two crossings at 1.08 V the core misses the project's 50 mV headroom row (`make crossings`,
    op on the core's schematic subcircuits): S3's tail keeps 31.5 mV at ss, 85 C with bcs
    passives, and S1's pair 43.7 mV at ff, 85 C with wcs passives. Cause: the bias current is PTAT over an rhigh R_B, so bcs raises every
    tail current 1.6 times over wcs, which raises V_GS3 and the tail's V_DSsat, while the stage-2
    drop d2 grows as PTAT (302 mV at slow, 425 mV there). S3's tail has V_DS = VDD - d2 - V_GS3, and
    the load, S3 pair and tail share what is left of 1.08 V: a lower d2 or V_GS3 gives the tail
    margin that the S3 pair and the PMOS loads lose (52 mV left on the loads at ff, 85 C, wcs).
    Doubling the tail's width doubles its current through the mirror ratio. Not mended: every
    locked row holds at both crossings, and the row stands in the pending list.
33. The loop bench's operating point in the calibration state converged only through ngspice's
    transient fallback at slow (gmin and source stepping failed, with ideal switches too). Cause:
    from zero, Newton's iterations lose the beta multiplier's running state once R_p ties the inputs
    to V_CM; nodesets on the bias cell and the stage-1 loads alone (values of the running state,
    scaled with vdd where they follow it) make it converge directly at tt, slow, fast and every
    crossing. The bench checks the result against the end of a 30 us transient from power-up:
    7 uV at slow (cal_op_err_mv).
34. chan's settling figure could only read the end of a carrier period (20.5, 25.5 us). Fix: every
    edge's pulse is judged against the last pulse of its own direction, and the time is taken when
    the first settled pulse has delivered 99% of its area: 16.78 us at tt.
35. A search that never ran would still have met the 15 mV calibrated-offset row, since in RUN the
    offset reaches the output with a gain of 1 and the raw offset spans about +-4.5 mV. Fix: rows on
    chan.search_err_codes (the found code against the best one), with a bound from the keep rule,
    the latch offset, the DAC's INL and settling; a swapped latch input moves it by 31 codes and
    leaves the offset at -13.9 mV, inside 15 mV.

## Layout (layout/gurmic_tia.tcl)

36. Neighbouring rhigh strips must be 0.8 um apart so that their implants merge (EXTB.b); where their
    ends do not line up, the salicide block of one comes within 0.2 um of the other's head (Sal.d).
    Fix: a 1.2 um step wherever ends differ, R_p and the end dummies as long as their neighbours, and
    the switched segments' dummies stacked like the segments.
37. At L = 1 um the gate pad is 0.96 um of Metal1, which leaves no room for a strip's stub to pass
    it. Fix: each diode's drain strip joins its first gate pad with a Metal1 jumper over the channel.
38. Stubs drawn with a margin behind the terminal touched the gate pad of 0.3 um devices (M1.b).
    Fix: stubs end at their via.
39. TopMetal1 bridges between C_M units broke MIM.e and TM1.b. Fix: the units' top plates are joined
    in TopMetal2 over one TopVia2 a unit. The generator draws at most 30 um a side, so C_M is four
    16 um units (and the schematic says so).
40. The first lvs run found inp and inn shorted: in the S1 quad the two rows' gate stubs at the same
    x overlapped between the rows. Fix: four gate levels, each row's inputs on a pair of its own.
41. The PMOS row's n-well was untied because the tie's Metal1 stopped short of the vdd via stack.
    Fix: the tie reaches the stack.

## Model (model/gurmic_model.sv, benches/model_bench.py)

42. The model bench's supply currents from operating points read 6.5 uA at tt and 18 uA at fast
    too high, 1 uA at slow, with every core node right. Cause: the latch's set-reset pair, clocked
    low with rst_n high, settled half on (q and qb at 0.58 V) after gmin stepping, and nodesets
    did not move it. Fix: the model's deck holds the latch's rst_n low, which sets q = 0 and
    leaves the input pair's load as it is.
43. A parameter file that set only the time step gave 2.47 MOhm and 0.30 MHz. Cause: Icarus
    mismatches a case statement on strings. Fix: an if chain.
44. 200 model wake-ups took 68 s, an hour a corner for 10,000. Fix: the discretised matrices are
    copied to scalars when cal changes, the trim characteristic is recomputed only when the code
    changes, and the step is 10 ns (the trapezoidal rule gives the same codes, and settling times
    within 0.01 us, as a 5 ns step). 10,000 wake-ups take about 4.5 minutes a corner.
45. At fast the three-pole fit of the open-loop gain leaves an rms misfit of 0.063 (ln|A| and
    phase) against 0.03 at tt, because the gain falls faster than one pole between 40 and 600 kHz
    (3% low at 250 kHz). The bench accepts up to 0.1; with a loop gain of about 45 at 200 kHz this
    moves tz by under 0.1%.
46. The model's bandwidth is 3.4% high at tt and 3.2% at fast while tz agrees within 0.11%. With
    the measured gain in place of the fit the bandwidth is still 1.711 MHz at tt, so the cause is
    the lumped R_F and C_F at their 200 kHz values (R_F rises to 1.04 MOhm by 1 MHz) and no load
    of the feedback network on the output. bw_mhz has no row.

## Logic flow (flow/)

47. The platform's fill list holds decap_4 and decap_8, and a flow run with it placed 327 decaps.
    Their gate leakage would not reach pd, because 6_final.v leaves out physical cells. Fix:
    FILL_CELLS holds fill_1 to fill_8 only, and flow/run.sh fails when the final DEF holds a decap
    (the run with the platform's list failed there).
48. On the routed netlist the wake bench counted the first wake-up at slow as bad (bad_wakeups = 1,
    cal_l high 3.4 ns after EN with code 24, run and rdy high). Cause: while the header ramps vddl
    and rst_n is still low, the routed logic's port buffers float at about half the supply for
    about 1 ns, right at the bench's threshold. The clamps held cal, run and rdy at 0 and d at 32,
    and the logic woke in PRE with d = 32 at 1.25 us. The synthesised netlist has no port buffers
    and did not trip it. Fix: the bench judges each control after the always-on clamps, where the
    analog receives it: bad_wakeups 0 at tt, slow and fast.

## Records (results tables, crossings, generated documents)

49. `signoff sim` exits 1 both when a row is missed and when a run prints no figure, and at the hot
    crossings chan always exits 1 on supply_current (223 uA at ff, 85 C), a row held at tt only.
    Failing on every non-zero status would fail every crossings run, and ignoring it let a sweep
    with one supply missing read as met. Fix: a crossing run is complete only when every point of
    every row of its bench is printed, and exit 1 counts as a miss only when a gating value lies
    outside its limit; anything else is listed as a failed run and fails the target.
50. The first view reader stopped on a `--schematic` run of ac: cells.spice holds gurmic_tia_amp,
    gurmic_tia_fb and the wrapper under one `* gurmic_tia` line, and the deck repeats the first
    two. Fix: a `* CELL` line opens a block that lasts to the next one, and a schematic subcircuit
    may be defined in the deck and in cells.spice alike; an extracted one may not.
51. model-stats on a values run made with `--corner tt,slow,fast` stopped with two latch sigmas at
    tt. Cause: `--corner` replaces every row's corners, so latch_offset_sigma and
    latch_offset_sigma_corners both ran at tt. Fix: the small values run leaves the corners to the
    rows (`signoff sim signoff/gurmic.toml trim latch dnl --samples 2 -j 2`).

## Wire loads, bench details and headroom

Figures in notes 52 to 58 come from `signoff sim` runs on 2026-12-23, at the corners named. ac,
loop, noise, dac, trim, chan and the model's block runs hold the extracted core with the other
blocks as schematics; op, start, latch and dnl are schematic only.

52. The schematic cells carried no wire capacitance, so their loads were too light. Fix: every
    signal net of the bias, DAC, latch, header and always-on cell, and every net of the analog top,
    gets C = 0.173 fF/um x 31.8 um x (pins - 1) to vss, written by `benches/wire_loads.py`. 0.173
    fF/um is the signal-wire capacitance of the stock flow's ihp-sg13g2 platform (setRC.tcl), and
    31.8 um a segment is the drawn core's own mean (1204 fF of signal wiring over 219 segments in its
    extraction). A port counts as a pin. The top's nets that reach an analog block are one
    subcircuit, `gurmic_afe_wires`, which the block benches instantiate. Moved by more than their
    noise (commit 1d41d9a against b371b25, `--corner tt,slow,fast --samples 0`):

    | figure | tt | slow | fast |
    |---|---|---|---|
    | loop.pm_dm_deg | 58.17 -> 57.78 | 58.43 -> 58.04 | 58.46 -> 58.05 |
    | loop.pm_cal_deg | 71.76 -> 71.38 | 70.23 -> 69.84 | 74.84 -> 74.44 |
    | ac.bw_mhz | 1.661 -> 1.665 | 1.259 -> 1.263 | 2.060 -> 2.066 |
    | start.t_bias_us, 1.08 / 1.32 V | 0.289 / 0.414 -> 0.549 / 0.556 | 0.506 / 0.557 -> 0.676 / 0.664 | 0.153 / 0.265 -> 0.407 / 0.427 |
    | latch.tdec_ns (six samples) | 3.79 to 3.95 -> 7.59 to 7.91 | 5.02 to 5.44 -> 10.91 to 11.76 | 3.71 to 3.84 -> 6.76 to 6.96 |

    tz, noise, the trim step, op and pd did not move (pd at 85 C: 29.08, 7.23, 136.78 nA). chan at
    tt: settling with EN 10 ns before a clock edge at 1.08 V 16.84 -> 17.10 us, idd 126.33 -> 126.39
    uA, the rest within its last digit.

53. With the wire loads the latch bench lost its decision time at slow in samples 9 and 16 of 40:
    at 1 mV over the offset, q never rose after the second clock edge. Cause: the offset search
    read the first evaluation after an operating point, with the tail node at 0.81 V, whereas the
    decision test and the channel's search clock the latch every 500 ns, and in 250 ns of reset the
    11 fF tail recovers only to 0.53 V. Read on the second evaluation, the offsets of samples 1, 9
    and 16 at slow were -2.47, -0.27 and -2.27 mV against -2.42, -1.73 and -3.34 mV on the first;
    without the wire loads (commit 1d41d9a) both agreed within 0.05 mV. Fix: every search step is
    two evaluations, the first 10 mV below, and the second is read. A 0.5 ns step limit gives the
    same offsets as 20 ps on those samples and takes 6 s for a step in place of 86 s.

54. The latch was characterised at vdd - 0.5 V while the core's output common mode sits 0.376 to
    0.434 V below vdd (op.voc_mv over tt, slow, fast at 1.08 and 1.32 V). Fix: the bench's inputs
    at vdd - 0.4 V. With notes 52 and 53, 40 samples (commit 087e487): sigma 1.366 mV at tt, 1.401
    at slow, 1.362 at fast (1.38, 1.413, 1.383 in the CI run at b2d9f15); tdec_ns 7.58 to 8.46, 10.39
    to 12.49 and 6.84 to 7.45.

55. The model's idle currents came from operating points. Fix: `benches/model_idle.sp` runs the
    blocks from every node at zero through power-down (0 to 20 us), PRE (cal high, to 30 us) and RUN
    (to 40 us), rst_n 0.5 us after en, and averages the supply current at the end of each state.
    Operating point against transient (commits b371b25 and 087e487, model bench): i_run 125.27 ->
    125.28, 67.02 -> 67.02, 244.53 -> 244.54 uA; i_cal 125.42 -> 125.38, 67.12 -> 67.02, 244.74 ->
    244.73 uA; i_pd 4.54 -> 3.97, 0.21 -> 0.56, 85.2 -> 86.0 nA at tt, slow and fast. The running
    states agree within 0.15%, since note 42 already held the latch cleared.

56. The start bench loaded each bias output with a diode and a stand-in mirror of 20 to 80 um.
    Fix: the core's own receivers, sized as `gurmic_tia.sp` draws them (diode, power-down
    pull-down from the core's enable inverter, the mirror copies' gates; the CMFB tail behind its
    footer), and the real DAC on ib_dac. t_bias_us moved by at most 3 ns (commit cd16f16), because
    the outputs' own wire loads now set the start.

57. The first try at note 32 gave S3 0.75 uA of bias in place of 1 uA (bias output XMO3 at
    2.25 um): S3's tail rose to 59.0 mV at ss, 85 C, bcs, 1.08 V, but at ff, 85 C, wcs the S3 loads
    fell to 27.0 mV and S1's pair to 12.9 mV. Cause: the S3 loads mirror the CMFB diode 4:1, so with
    the CMFB tail still at 1 uA of bias the error pair had to unbalance to feed the loads, and the
    output common mode, with the inputs behind it, rose. Fix: the CMFB's bias output scaled with S3's.
58. Note 32 is mended in the bias alone. S3 and the CMFB take 0.75 uA of bias each (bias outputs
    XMO3 and XMO4 at 2.25 um), which lowers V_GS3 and the V_DSsat of S3's tail and loads. That gave
    the tail 56.7 mV at ss, 85 C, bcs, but S1's pair kept 42.2 mV at ff, 85 C, wcs, where the input
    common mode leaves it little room above the S1 load drop. The DAC then takes 0.75 uA too
    (XMO5), so its always-flowing units add 25% less to the S1 load drop. Least margin of op.headroom_mv
    (schematic op, worst of rest and +-0.18 V a side) at 1.08 V, before at commits 1d41d9a (locked
    corners) and ed37c31 (crossings, `signoff sim benches/crossings.toml op`), after at ba57838:

    | corner | before | S3 and CMFB at 0.75 uA | and the DAC at 0.75 uA |
    |---|---|---|---|
    | tt | 75.8 (S3 pair) | 70.1 (S3 pair) | 72.4 (S3 pair) |
    | slow | 89.2 (S3 pair) | 84.3 (S3 pair) | 86.2 (S3 pair) |
    | fast | 61.0 (S3 pair) | 54.9 (S3 pair) | 57.7 (S3 pair) |
    | ss, 85 C, bcs | 31.5 (S3 tail) | 56.7 (S3 tail) | 55.6 (S3 tail) |
    | ff, 85 C, wcs | 43.7 (S1 pair) | 42.2 (S1 pair) | 53.2 (S2 pair, S1 pair 54.2) |

    At 1.32 V the least is 108.7, 125.1 and 80.7 mV at tt, slow and fast, 120.2 and 62.4 mV at the
    two crossings. The cost, b371b25 against ba57838, extracted core where the bench holds it (chan
    at fast before: the CI run at b2d9f15):

    | figure | tt | slow | fast |
    |---|---|---|---|
    | loop.pm_dm_deg | 57.78 -> 56.68 | 58.04 -> 56.61 | 58.05 -> 57.16 |
    | loop.pm_cm_deg | 82.05 -> 80.82 | 84.28 -> 83.19 | 79.55 -> 77.94 |
    | loop.pm_cal_deg | 71.38 -> 70.39 | 69.84 -> 68.52 | 74.44 -> 73.70 |
    | dac.lsb_mv | 0.437 -> 0.337 | 0.377 -> 0.290 | 0.564 -> 0.435 |
    | chan.idd_ua | 126.4 -> 113.4 | | 246 -> 221.4 |

    The least differential phase margin over the five crossings at 1.08 V is 51.9 deg (ss, 85 C,
    bcs). The trim range is 25% smaller in units of the raw offset: trim_range sigma over 40 samples
    0.135, 0.156 and 0.110 at tt, slow and fast (0.104, 0.120 and 0.085 in the CI run at b2d9f15),
    and trim_dnl over 16 samples -0.60 to 0.64 LSB. The search sees the latch's offset as 30% more
    codes: the search
    row over 16 samples gave -1.65 to 0.38 codes at tt, -2.02 to 0.44 at slow and -1.46 to 0.11 at
    fast, inside its -2.8 to 1.8, although that bound was worked out for a 0.38 mV step at slow. The
    DAC now settles within 1% 1.14 us after en at slow, 1.08 V. The core's own comments still state
    its currents at 1 uA of bias (S3 tail 40 uA, CMFB tail 10 uA, 3.5 uA of DAC a side).

59. After note 58 the model bench stopped at fast: three poles left an rms misfit of 0.116 against
    the accepted 0.1. Cause: the fit ran down to |A| = 0.25, far past the loop's crossover (|A|
    about 29, with C_F/(C_F + C_in) about 0.035), where the gain falls faster than three poles, and
    matching that region left 6 to 8% of error on |A| from 0.3 to 10 MHz. Fix: the fit stops at
    |A| = 2, where the loop gain is below 0.1; misfit 0.007, 0.008 and 0.010 at tt, slow and fast,
    tz_err_pct -0.042, -0.093 and -0.016 (commit 42f4307).

## Layout, symmetric redraw (layout/gurmic_tia.tcl)

60. The first drawing left the core's differential nets up to 37% apart in extracted capacitance
    (outp 69.4 against outn 60.5 fF, f8b 30.9 against f8a 21.2 fF, cpa 28.9 against cpb 21.7 fF).
    Causes: the vss, vcm and scm tracks to C_s and the V_CM cap ran under outp's C_M block only;
    f8b's vertical ran beside the feedback dummies' vss rail; R_p b reached inn over 11.6 um of a
    third link level; cpa lay between cpb and a vss track; outn's PMOS drain line had the vdd line
    beside it and outp did not; outp's sense tap came down a 36 um vertical that outn did not
    have; za and zb met their C_M blocks on opposite sides. Fix: C_s and the V_CM cap stand left
    of the two C_M blocks, whose tabs all face the gap between them, so no track passes under a
    block; the trim channel is mirrored (side a left, side b right) between a vss shield and the
    dummies' rail, with each pair's verticals of equal span; R_p a and R_p b stand together at the
    row's right end and each reaches its first segment over two positions; cpa and cpb run
    between two vss tracks 1.2 um apart; a second vdd line lies under the output lines; both sense
    taps run left in Metal2 to the output verticals. Every pair is now within 2 fF
    (`make pair-caps`, README).
61. With the new tracks the trim rows' vss vertical joined the rest of vss only through the
    substrate, and lvs refused the layout. Cause: the left dummy's rail, which used to carry vss
    up to the trim rows, now ends at the fixed row. Fix: the dummies' rail beside the channel
    joins the rails' Metal4 track at the bottom.
62. Dummies at the ends of S2 and the CMFB pair, drawn D A B D beside each device's drain with
    the gate on vss, stayed in lvs as extra devices, since netgen drops a dummy only when drain,
    gate and source are one net. Shorted that way on x2p and x2n, they dropped out, but Magic then
    gave each net's whole Metal1 area to one dummy as source junction (7.48 um^2 on x2p, 9.20 on
    x2n), a false and unequal load on the S2 outputs. Fix: both pairs are D AA BB D, each
    device's two fingers around one drain strip and the dummies on the tail. Magic puts the same
    false junction on t1, t2, tc and vdd (45.7, 7.7, 9.7 and 90.3 um^2), where it is harmless.
    The price is that S2 and the CMFB pair are no longer common-centroid: each device's centroid
    lies two finger pitches (1.8 um in S2, 2.8 um in the CMFB pair) from the other's.
63. What is left: s1b and s2b carry 1.6 and 1.2 fF more than s1a and s2a, because each s node
    has two taps from the trim rows and one from the string, and in the mirrored channel side b's
    row taps are the longer ones. The R_F string nodes f1 to f7 alternate by about 0.4 fF between
    the sides, since ABBA gives one side the adjacent link and the other the long one at each
    node.
64. The drawing of note 62 put the centroids of the two devices 1.8 um apart in S2 and 2.8 um
    apart in the CMFB pair, so a gradient along either diffusion would appear as offset. Fix: both
    pairs are D AA BB BB AA D in 1 um fingers. Each device keeps W = 4 um in four fingers (ng=4
    in the schematic, in place of two of 2 um), and each two of its fingers share a drain strip
    of their own. Each drain net then has two inner strips with the same junction (0.19 um^2 a
    finger in the extraction), the two centroids meet on the middle tail strip, and no dummy
    touches a drain. The dummies keep every terminal on the tail, which still carries Magic's
    false junction (7.3 um^2 on t2, 9.6 on tc). The first device's gate lines take the lowest
    and the highest level and meet on its vertical, and the second device's line, on the middle
    level, is stretched to their total length, so both gate nets carry the same Metal1 and
    Metal2. That holds only while both verticals lie between the first device's halves, which
    the script checks, so the CMFB pair moved right under its own verticals. The bounding box is
    unchanged (23,529 um^2), and the core is drawn as 294 instances.

    The nets that the redraw touches moved as follows (`make pair-caps`, extracted):

    | pair | before (fF) | after (fF) |
    |---|---|---|
    | l1p / l1n | 18.46 / 17.68 | 19.86 / 19.47 |
    | x2p / x2n | 8.82 / 9.50 | 10.19 / 9.75 |

    The core's rows, before at 7635bef and after at b321f2d, from `signoff sim signoff/gurmic.toml
    ac loop noise --corner tt,slow,fast --samples 0` on the extracted core and the same command
    with op on the schematic, are given below. The differential phase margin lost up to 0.22 deg
    with the 1.4 and 1.8 fF added on l1p and l1n. In op only the finger width acts, and S2's own
    margin grew by 2.1 to 10.4 mV with the narrower fingers. cal_op_err_mv stayed within 0.0004 to
    0.0006 mV.

    | figure | tt | slow | fast |
    |---|---|---|---|
    | ac.tz_mohm | 2.012 -> 2.013 | 2.292 -> 2.293 | 1.745 -> 1.745 |
    | ac.bw_mhz | 1.662 -> 1.661 | 1.270 -> 1.267 | 2.043 -> 2.043 |
    | loop.pm_dm_deg | 57.25 -> 57.07 | 57.04 -> 56.83 | 58.10 -> 57.96 |
    | loop.pm_cm_deg | 80.67 -> 80.83 | 83.01 -> 83.30 | 77.94 -> 77.99 |
    | loop.pm_cal_deg | 70.71 -> 70.58 | 68.82 -> 68.70 | 74.27 -> 74.18 |
    | noise.in_fa | 95.52 -> 95.52 | 82.97 -> 82.97 | 111.44 -> 111.43 |
    | op.headroom_mv, 1.08 V | 72.4 -> 71.4 (S3 pair) | 86.2 -> 84.2 (S3 pair) | 57.7 -> 57.6 (S3 pair) |
    | op.headroom_mv, 1.32 V | 108.7 -> 108.5 (S3 load) | 125.1 (S3 load) -> 124.0 (S3 pair) | 80.7 -> 83.1 (S2 pair) |

## Sign-off run after the repairs

65. In CI's run at commit 99ad408 the settling row reads 18.84 to 18.92 us at slow, where CI's run
    at b2d9f15 read 16.60 to 16.66 us; tt and fast did not move (16.7 to 16.8 and 16.5 to 16.6 us).
    The carrier's first released edge comes at 16.26 us at both corners, and the first pulse's
    area is within 0.5% of the last one's. Cause: the output still carries the tail of the
    offset's fall from its calibration-state value (1.24 mV at slow, DC gain 11 through R_p) to its
    running value (0.18 mV, gain 1), with a time constant of R_F times C_in. Between 17.5 and
    18.4 us the output's mean stands 0.35 mV above its final value at slow (0.02 mV at tt), and
    that moves the first pulse's running integral by more than 1% of its 50 nV.s until its window
    ends 2.5 us after the edge. Which of the repairs (wire loads, the bias for headroom) moved the
    tail was not isolated. Not mended: the row keeps 6.1 us of margin, and the model's wake-ups
    carry the same tail.
66. `make model-stats` stopped on its first step after the row model_supply_current was added:
    `signoff sim ... model --corner tt,slow,fast` judges every row at every corner named, and that
    row holds at tt only (220 uA at fast against 160). Fix: the target leaves the corners to the
    rows, which still run the model bench at tt, slow and fast.

## Baseband filter (cells/gurmic_lpf.sp)

The figures below come from `signoff sim signoff/gurmic.toml lpf lpf_loop --corner tt,slow,fast
-j 2` and the op bench at slow and fast, 1.08 and 1.32 V, on the filter's schematic with the TIA
core extracted, at the commit that carries each note. "Scratch" again means a deck outside the
repository, run once.

67. The cut-off cannot be held to 28 to 50 kHz without a trim. The filter's time constants are
    rhigh times cap_cmim, and the kit's corners move rhigh from 1020 to 1700 Ohm/sq and cap_cmim
    by 10%, on top of the -2300 ppm/K drift. At slow (wcs, -20 C) R*C is 1.53 times its typical
    value and at fast (bcs, 85 C) 0.59 times, a spread of 2.59 against the row's 1.79. The filter
    is sized for 38 kHz at tt and reads 24.9 kHz at slow and 64.5 kHz at fast, and the rejection
    at 400 kHz falls to 47.6 dB at fast. The plan's figures assume a trim at 27 C, which the
    filter's port list does not carry. The TIA's gain-trim code g[3:0] measures the same rhigh
    sheet resistance at final test. Fed to the filter, it would take out the rhigh spread and
    leave 1.27 to 0.82 times the typical cut-off from cap_cmim and temperature, which fits
    28 to 50 kHz around 38 kHz. That needs g[3:0] on the filter's ports and switched resistor
    segments in R0 to R3, as in R_F. Mended in note 75.
68. The first CMFB held both outputs at vdd at ff, 85 C, 1.08 V (scratch operating point). Cause:
    with a 2u/8u PMOS diode, vgl sat at vdd - 0.59 V, so once scm rose xmc1's source followed it
    up to its drain and xmc1 went into triode. The diode then never got the current that would
    have turned the loads up and the outputs down, which made a second stable state. Fix: the
    diode and loads at L = 4 um in moderate inversion put vgl 0.1 to 0.2 V higher, and xmc1
    takes the whole tail with scm at vdd.
69. The first OTA gave 61 dB and 2.4 MHz at tt, short of 60 dB and 2 MHz at slow. Causes: the
    kit's NMOS gains only 30 to 40 (gm/gds) at 1 uA and a V_DS of 0.26 V, whatever its length, so
    the first stage gives about 30; the second stage's sinks at L = 1 um and PMOS at L = 0.5 um
    and the 2 MOhm sense resistors loaded it to a gain of 30; and the ADC's 2 pF on the OTA
    output set its second pole near 4 MHz, so the unity-gain frequency fell below gm1/C_c. Fix:
    sinks at L = 4 um, second-stage PMOS at L = 1 um, 4 MOhm of sense a side, and 30 kOhm of
    rhigh between each OTA output and the ADC, which hides the 2 pF above 2.6 MHz. C_c then drops
    from 1.2 to 0.6 pF. Result: 64.1 dB (fast) to 65.8 dB (slow), and 2.7 MHz (slow) to 6.2 MHz (fast).
70. The CMFB loop had 38 to 52 deg of margin. Cause: the sense resistors' own capacitance to the
    substrate and the CMFB pair's gate made a lag below 1 MHz that the 0.1 pF sense capacitors
    did not cover, and the diode's pole on the loads' gates sat near 2.5 MHz. Fix: C_s of 0.4 pF,
    and loads at 0.75 uA against a 0.5 uA diode (mirror gain 1.5 in place of 2). Halving the CMFB
    tail in place of the last step lowered the margin to 40 deg, because it raised the mirror
    gain to 3 and halved the diode's gm. Result: 57.9 to 63.6 deg, with 71 to 77 deg in the
    differential loop.
71. The filter drew 10.7 uA at tt against 9 uA. Cause: mirrors at L = 1 um, whose sinks sit 0.5 V
    above the diode, carried 20 to 40% more than their ratio. Fix: every NMOS mirror at L = 4 um,
    the tail at 1.5 uA and the sinks at 2.5 uA. Result: 8.9 uA at tt.
72. The op bench drives the TIA outputs to +-0.18 V a side, which the filter's gain of 4 would clip.
    The filter's devices are therefore judged at rest and at +-0.1 V a side at its own output,
    twice the baseband full scale, in operating points of their own. Its least margin is 110.7 mV
    (first-stage loads at fast, 1.08 V), and the row's least figure stays the TIA's S3 pair.
73. The planted fault that swaps the two capacitor banks moved the cut-off by only 1% (37.6 against
    38.1 kHz at tt), because the biquad's Q rose from 0.99 to 1.94 and its peak held the -3 dB
    point in place. The cut-off row cannot catch it, so the bench prints the response's peak
    above its DC gain, and the row lpf_peaking (0.07 dB at every corner, limit 0.5 dB) catches it.
74. lpf.gain_vv is the filter's output over the open-circuit output of a second, unloaded TIA, so
    in mismatch runs its spread (sigma 0.8%) is mostly the two TIAs' own mismatch. The offset
    figure uses the ratio only to scale the loaded TIA's own offset (up to 7 mV), where 1% is
    below 0.1 mV.

## Demodulator and baseband bench (cells/gurmic_demod.sp, cells/gurmic_aon.sp, benches/bb.sp)

Notes 75 and 76 come from scratch decks on the kit's models (switch sweeps, and the always-on cell
with the demodulator and the bridge), notes 77 and 78 from `signoff sim signoff/gurmic.toml bb
--corner tt,slow -j 2` at commit ea14914 (the first reading of note 77 on the same tree with the
ddt bridge, before that commit) and `signoff sim signoff/gurmic.toml lpf --corner slow`, with the TIA core extracted
and the other blocks as schematics.

75. The first demodulator gates, 1u/2u at L = 0.13 um, conducted poorly near 0.55 V at ss, -20 C,
    1.08 V, where the TIA output reaches at full scale (V_CM 0.72 V less 0.16 V): R_on rose to
    74 kOhm, against the filter's 145 kOhm input resistor, and 2u/4u still reached 32 kOhm. Cause:
    with body effect neither device is above threshold there at 0.13 um. Fix: L = 0.5 um, whose
    thresholds are lower in this kit (reverse short-channel effect); 2u/4u at 0.5 um gives at most
    7.5 kOhm over 0.5 to 1.05 V at slow and 1.6 to 2.4 kOhm at fast.
76. The first dem and demb drivers (2u/0.5u pull-up, one 0.3u/0.13u pull-down) crossed at 0.42 V at
    ff, 85 C, 1.32 V on the edge where ec rises, where every gate is on (about 13 kOhm each), so the
    straight and crossed gates conducted together. A 4u pull-up against a stacked pull-down crossed
    at 1.1 V at tt, where the NMOS of both conduct. Cause: the band where every gate is off
    (over 1 MOhm) is only 0.38 to 0.97 V at tt and 0.63 to 1.05 V at fast. Fix: 1.5u/0.5u pull-up
    against two stacked 0.3u/0.13u pull-downs; the dem bench gives crossings of 0.62 to 0.73 V
    over tt, slow and fast.
77. The first bb run at tt gave 8.87 mV/fF, 15% above the 7.7 mV/fF that 2 MOhm and the filter's
    gain of 4 predict, while the rectified TIA output (22.2 mV at 10 fF) and the filter's gain
    (4.00) were each as simulated. Cause: the stepped bridge drew each arm's delta part as a
    behavioural current ddt(delta * v), which ngspice does not integrate with its own charge
    formula; a scratch arm put 60% more charge than delta * v into a 100 pF node over a carrier
    period at a 20 ns step limit, 29% at 1 ns. Fix: the delta part as a capacitor on each plate
    whose far end a behavioural source holds at delta/1 pF times the arm's voltage. A scratch
    deck gives node voltages equal to the static bridge's to seven digits before and after a step,
    and bb now reads 7.68 mV/fF at tt.
78. bb_settling reads 61.7 us at slow against 60. The step overshoots by 9% and rings at about
    25 kHz. Cause: the filter's cut-off is 24.9 kHz at slow (lpf bench), below its own 28 kHz
    floor, and a third-order Butterworth at 25 kHz needs about 60 us for 1%. The demodulator adds
    at most 7.5 kOhm to the passive pole's resistance, which is about 200 kOhm at slow. Not
    mended here: the row stands in signoff/pending beside lpf_cutoff, and settling scales with
    the cut-off, so 28 kHz at slow would give about 55 us.
79. Every new net in the analog top that reaches an analog block joins gurmic_afe_wires in order of
    first appearance, so bbp, bbn, ib_lpf and vcm landed in the middle of its port list and every
    block bench that instantiates the cell by position would have wired its loads to the wrong
    nets without an error. Fix: each xwires instance was rewritten from its old port map (new nets
    to the bench's own net or 0), and the unit test that holds each bench's nodes to their port
    names now guards it.

## Baseband path in the model

80. The first cut held every one of the 10,000 trim wake-ups of `make model-stats` at zero
    deflection for twelve filter time constants after its 40 us window, to read the baseband
    offset. 500 such wake-ups took 56 s at tt against 13 s before, so 10,000 would have taken
    about 19 minutes a corner. Cause: each wake-up grew from 42 to about 140 us of simulated time
    at the model's fixed 10 ns step. Fix: the trim wake-ups are left as they were (their draws
    too), and the baseband offset and the linearity are their own runs of 1,000 and 100 wake-ups
    a corner, held from the release on. All nine runs took 437 s on three cores in a trial at
    tt, slow and fast (model figures, hand-written filter parameters).
81. The unit test of the filter's ripple first read 8% above its known answer, the 400 kHz pulse
    train through the pole and the biquad. Cause: the TIA's residual offset after the trim (up to
    one step, 0.44 mV) is chopped by the demodulator into a 200 kHz square wave, which the filter
    passes at -42 dB and which adds about 25 uV to 0.32 mV of ripple. Fix: the test sets the raw
    offset 5 uV above one trim step, which leaves almost no residual, and the ripple then agrees
    within 0.5% at three filter settings.

## Filter trim and noise

82. The filter now takes the TIA's gain-trim code on g3 to g0. Each rhigh string of R0 to R3 is
    572 units plus segments of 27, 54, 108 and 216 units, bypassed by transmission gates (4u and
    8u at L = 0.13 um) when their bit is set, so every resistor is rsh·(572 + (15 − g)·27) units
    like R_F. With the code at 14, 9 and 0 the strings stand at 1.02, 1 and 0.998 times their
    typical value at wcs, tt and bcs, which leaves temperature and cap_cmim: R·C is 1.25 times
    typical at slow and 0.785 times at fast. Switched capacitor banks were not used, because the
    bcs code needs 1.33 times the typical capacitance drawn, a third more cap_cmim area, while the
    resistor strings add little area. Every resistor was raised by 3.9% for 37 kHz at tt. Result:
    cut-off 29.2, 37.0 and 47.4 kHz and rejection 68.6, 62.5 and 56.0 dB at slow, tt and fast.
83. The first trimmed network put the switched segments of R3 next to the OTA's input. At fast the
    switches' capacitance on gp and gn left the OTA's measured gain without a unity crossing below
    100 MHz, so lpf_loop measured nothing. Fix: every string has its segments at the end away from
    the OTA (inp, ap and xp), and gp and gn see only the fixed part of R3.
84. The baseband noise read 173.5, 174.1 and 175.5 zF/rtHz at tt, slow and fast against 150. The
    filter's share was R3 (500 kOhm in series with the OTA's input, seen through the noise gain of
    5) and the first-stage PMOS loads' flicker, 103 nV/rtHz each referred to the filter's input
    against 55 from each NMOS input device: the kit's PMOS flicker per unit area is about three
    times the NMOS one, and the loads ran at half the pair's gm. The network was resized for lower
    resistance at 37 kHz: R0 174.8 kOhm, R1 218.2 kOhm, R2 1.592 MOhm, R3 101.9 kOhm, C0 24.2 pF,
    C1 27.4 pF and C2 1.66 pF a side (36,500 um^2 of network cap_cmim, 37,800 um^2 with C_c and
    C_s), and the input pair's area doubled (48u/4u). This took the resistors from 105 to 78 zF
    and the OTA from 91 to 82 zF at tt, short of the row.
85. A first attempt on the OTA split each load into a large device (20u/16u, W*L 320 um^2) on a
    copy of vgl filtered by 8 MOhm, for low flicker, and a small 2u/8u device on vgl itself that
    carries the CMFB's fast path. At slow the stage latched with both outputs at vdd: the large
    gates' tunnelling current across the 8 MOhm put vglf 0.23 V above vgl and turned the large
    loads off. With 1 MOhm (4 MOhm) the CMFB margin was 27 deg (50 deg at tt), because the
    filtered path's pole sat too close to the CMFB crossover near 0.2 MHz. Not taken.
86. A second attempt kept one load a side at four times its area (12u/8u with an 8u/8u diode).
    The CMFB margin fell to 28 to 36 deg, since the larger gates moved the diode's pole on vgl
    from 2.5 MHz to about 0.6 MHz. Not taken. The loads stay at 6u/4u, and bb_noise stays in
    signoff/pending until a CMFB that does not act through the loads' gates is built.
87. The planted fault lpf_caps_swapped no longer peaks with the new network, because C1 is now
    larger than C0 and the swap lowers the biquad's Q (1.05 to 0.94). The cut-off falls by 6% in
    place, to 27.5 kHz at slow, so the fault is caught by lpf_cutoff.
88. With 4u/8u trim switches the filter drew 21 nA in power-down at ff, 85 C, 1.32 V against
    11.6 nA before the trim. Cause: the leakage of the switches' drains grows with their width,
    and the inverters' NMOS added 1.3 nA. Fix: switches of 1.5u/3u at L = 0.13 um and a footer
    on the inverters that run opens, for 16.3 nA. The switches' larger R_on lowers the cut-off at
    slow, where three of them are on, so every resistor was lowered 1.5% to keep 1 kHz of margin.
89. In CI's clean-clone run at commit a091171 the planted fault bias_rb_half_length was not caught:
    with every bias current doubled and the filter now loading the TIA, the model bench's gain fit
    sent its third pole to 4.9e111 Hz, the model's discretisation returned NaN, and the row
    model_supply_current gave no value instead of failing. Cause: a pole far past the fitted band
    is not in the data, and the fit let it run. Fix: a fitted pole is held at 100 times the top of
    the fit band. On a patched copy the row then reads 215.6 uA against 160 at tt; the clean
    model runs are unchanged (model.tz_err_pct -0.073, -0.044, -0.062 % at tt, slow, fast).

## Power-down with the carrier high (cells/gurmic_aon.sp, benches/pd_car.sp)

Notes 90 to 92 come from `signoff sim signoff/gurmic.toml pd_car` at tt, slow and fast (85 C),
`signoff run signoff/gurmic_leak.toml`, `signoff sim ... chan --corner tt` and `dem` at tt, slow
and fast, and scratch decks of the always-on cell alone on the kit's models.

90. With en falling while car is high, and car held high after, the channel stayed with excp high
    and drew 59.8 uA at tt, 33.7 uA at slow and 102 uA at fast (85 C), and 49.1 to 85.8 uA at sf
    and fs. Cause: with car high only XEAP2 (0.3/0.13 um, gate run) raises ea when run falls, and
    through the always-on transmission gate it meets XEKN2 (0.3/0.13 um, gate eb), which holds ec
    low. ea settled at 0.19 to 0.43 V, below the switching point of the eb inverter, so eb stayed
    high and the keeper never let go. In RUN the same contest is won when car falls only because
    XEAP1 is twice as wide. The state is also a DC solution: an operating point of the cell alone
    with en low, car high and nodesets at the wrong state stayed there at tt and ff (85 C), ss and
    fs (-20 C) and fs (85 C, 1.08 V), but not at sf (85 C, 1.32 V). The
    pd bench starts from an operating point with car low, and no bench left RUN with car high.
    Fix: both keeper pull-downs are footed by an NMOS on run (2u/0.13u), so with run low nothing
    holds ec and ea down and no ratio decides the state. The cell alone then reaches ea = vdd from
    the wrong nodesets at tt, ff, ss, sf and fs, hot and cold. A foot of 1u added 0.03 to 0.06 ns
    to the chan bench's driver skew at tt (0.076 to 0.109 ns at 1.2 V), 2u adds 0.02 to 0.04 ns,
    and 4u gave little more. dem_timing and the car-low power-down current did not move by more
    than 0.01 ns and 0.3 nA.
91. pd_car co-simulates the logic as chan does. With the routed logic at transistor level a first
    version of the bench had not finished after 24 minutes at tt and was stopped, against 1.6
    minutes co-simulated. Behind the open header the logic adds nothing measurable: pd at fast
    gave 162.3 nA with the routed logic and with the co-simulated one.
92. At sf, 1.08 V the first pd_car runs stopped on "time reversal in Icarus Shim VPI", 5.4 ns after
    en fell. Cause: ngspice rejected a step just after the co-simulated logic had been advanced to
    the rst_n edge, and Icarus cannot step back. Shorter step limits (1 ns and 5 ns), a slower or
    finer en edge and en falling 100 ns later all hit the same error. reltol 1e-5 in the bench
    ran at all seven corners and supplies. The tt figure is measured 8 to 10 us after en fell,
    where the shutdown's tail still adds about 50 nA: an 80 us run gave 87.4 nA there and 35.2 nA
    after 55 us, the car-low figure. At fast the two are 165.2 and 161.8 nA.
