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

## Layout, symmetric redraw (layout/gurmic_tia.tcl)

49. The first drawing left the core's differential nets up to 37% apart in extracted capacitance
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
50. With the new tracks the trim rows' vss vertical joined the rest of vss only through the
    substrate, and lvs refused the layout. Cause: the left dummy's rail, which used to carry vss
    up to the trim rows, now ends at the fixed row. Fix: the dummies' rail beside the channel
    joins the rails' Metal4 track at the bottom.
51. Dummies at the ends of S2 and the CMFB pair, drawn D A B D beside each device's drain with
    the gate on vss, stayed in lvs as extra devices, since netgen drops a dummy only when drain,
    gate and source are one net. Shorted that way on x2p and x2n, they dropped out, but Magic then
    gave each net's whole Metal1 area to one dummy as source junction (7.48 um^2 on x2p, 9.20 on
    x2n), a false and unequal load on the S2 outputs. Fix: both pairs are D AA BB D, each
    device's two fingers around one drain strip and the dummies on the tail. Magic puts the same
    false junction on t1, t2, tc and vdd (45.7, 7.7, 9.7 and 90.3 um^2), where it is harmless.
    The price is that S2 and the CMFB pair are no longer common-centroid: each device's centroid
    lies two finger pitches (1.8 um in S2, 2.8 um in the CMFB pair) from the other's.
52. What is left: s1b and s2b carry 1.6 and 1.2 fF more than s1a and s2a, because each s node
    has two taps from the trim rows and one from the string, and in the mirrored channel side b's
    row taps are the longer ones. The R_F string nodes f1 to f7 alternate by about 0.4 fF between
    the sides, since ABBA gives one side the adjacent link and the other the long one at each
    node.
