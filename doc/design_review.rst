Gurmic design review: findings and what covers them
====================================================

The plan was reviewed before design work by reading it against the specification and the locked
rows, working concrete cases through it. Each finding below was shown with a failing case; the plan
was fixed before the circuits were drawn up. "Covered by" names the bench, row or run that shows
the fix; where that bench or run does not exist yet, the entry says so and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A trim step on the stage-1 loads reaches the output through the noise gain (1 at DC, ~28 at
       high frequency); with one cycle a bit the search decides on ringing: tt, raw offset -0.65 mV,
       0.5 mV a code, the bit-4 trial reads the overshoot, code 48, residual +7.3 mV.
     - serious
     - In PRE and SEARCH each input is tied to V_CM through R_p ~100 kOhm (DC gain 11, overshoot ~2.6
       steps, latch offset /11); three cycles a bit; SEARCH 18 cycles.
     - ``chan`` (found code, ``search_err_codes``, ``vos_cal_mv`` over 16 mismatch samples at every
       corner); planted fault ``search_short_wait`` (half a cycle instead of two and a half, caught
       by the logic's bench). The model carries the same step response through R_p;
       ``tests/logic/tb_gurmic_model.sv`` (row ``logic_bench``) checks the found code across and
       beyond the trim range.
   * - R2
     - The phase-margin budget had no room: C_F chosen for Q = 1 and non-dominant poles at 4.9 MHz give
       16 deg; realistic poles give 44 to 47 deg, R_F's own capacitance takes 3 to 4 deg more.
     - serious
     - C_F ~0.15 pF, f_T ~45 MHz, every non-dominant singularity >= 12x the crossover, R_F at
       W = 0.5 um in >= 8 series instances; schematic targets 55/50 deg (tt/slow).
     - ``loop.pm_dm_deg`` and ``ac.bw_mhz`` at tt, slow and fast on the extracted core, with each
       corner's gain-trim code; the loop bench breaks the loops at the drawn core's port pairs.
   * - R3
     - With a ground-referred V_CM, S3's V_DS is ~0.05 V at fast 1.32 V and negative at the -0.18 V
       output peak; S2's V_DS ~0.1 V.
     - serious
     - V_CM = VDD - d2 - V_GS3 + ~0.3 V from a 1:10 replica of S2's load and an S3 device; d2 - d1 <= 0.1 V.
     - Project row ``headroom`` (``op.headroom_mv`` >= 50 mV at every corner at 1.08 and 1.32 V, at
       rest and at +-0.18 V per side); ``chan`` at both supply ends (``settling`` row).
   * - R4
     - Gain-trim switches at the virtual ground: at wcs all are on where they conduct worst; a
       long NMOS big enough puts 3 to 12 pF on the input (0.9 MHz, 33 deg), a short one stays off.
     - serious
     - Plain rhigh at the virtual-ground end; switched segments at the output end with long-channel
       transmission gates, R_on <= 10% of the smallest segment at slow.
     - ``ac``, ``loop``, ``noise`` at slow (wcs code 14, most switches on) and fast (bcs code 0, all
       off); the code comes from ``benches/gain_trim.inc``.
   * - R5
     - Shorting R_F during PRE makes a unity-gain loop for an amplifier compensated for beta = 0.035:
       phase margin -11 to -14 deg, oscillation through PRE, outputs rail at release.
     - serious
     - No bypass: R_p to V_CM (as R1) keeps the high-frequency feedback factor.
     - ``loop.pm_cal_deg`` >= 45 deg (locked row) at every corner; ``chan`` prints the input
       common-mode error at the end of PRE (``vcm_err_mv``).
   * - R6
     - Logic leakage alone exceeds the power-down limit: 20 reset flip-flops leak ~425 nA at ff,
       85 C, 1.32 V against 200 nA; decap cells add gate leakage the final netlist drops.
     - serious
     - Logic on a gated supply vddl behind a stacked lv PMOS header off at en = 0; always-on clamps
       on every logic-to-analog control; small always-on bridge drivers; fill cells only in the flow.
     - ``pd`` at every process corner at 85 C with the routed logic and its extracted wire
       capacitance at transistor level behind the header; ``flow/run.sh`` fails when the final DEF
       holds a decap cell.
   * - R7
     - The synchroniser releases 0.5 to 1 us after EN; PRE of 8 cycles ended 4.5 to 5 us after EN,
       which the 5 us bias row allows.
     - moderate
     - Bias start-up budget <= 2.5 us at every corner; PRE 10 cycles.
     - ``start.t_bias_us`` at every corner and both supplies; ``chan`` at slow; project row
       ``settling_en_before_clock`` (slow, 1.08 V, EN 10 ns before a clock edge).
   * - R8
     - The current table summed to 153 uA in one place and 133 uA in another.
     - moderate
     - Replica 1:10; one current table, kept in the README.
     - ``chan.idd_ua`` at tt; branch currents printed by ``op``.
   * - R9
     - The residual-offset budget left out settling and counted the search's output noise at
       0.4 mV instead of 0.8 to 0.9 mV rms.
     - moderate
     - With R_p the decision is made at 11x the offset, which puts both under 0.1 mV input-referred.
     - ``chan.vos_cal_mv`` over its mismatch samples (transient noise is not simulated: ngspice's
       devices are silent in transient, so the noise part rests on the hand estimate).
   * - C1
     - Logic on the gated supply gets no reset after it powers up: en, the only reset, is already
       high when vddl comes up, so the flip-flops wake as their mismatch favours, possibly in RUN with
       d = 0 (about 16 mV of added offset, no search).
     - serious
     - An always-on reset rst_n = en . vddl_up, made in the analog top from kit cells on vdd, resets
       the logic asynchronously and holds every clamp and rdy until vddl is up.
     - ``chan`` (the logic is reset by rst_n from the analog top at every wake-up; the latch's q is
       cleared by rst_n too), row ``settling_en_before_clock``, and the logic's Icarus bench (rst_n
       asynchronous). The ``wake`` bench (two wake-ups of the synthesised logic at transistor level
       through the header, row ``wakeup_reset``): 0 bad wake-ups at tt, slow and fast on the routed
       netlist.

Review of the first cut
-----------------------

The landed first cut was read and rerun: every cell and bench, six corner crossings, sixteen
mismatch samples on unused seeds, and root-cause runs of the two listed failures. No met row was
found false; the cases below weakened what the rows prove or blocked a row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - No row fails if the trim search breaks: in RUN the offset reaches the output with a DC gain
       of 1 and 120 raw-offset samples span -3.9 to 4.5 mV, inside the 15 mV row, so a search that
       never runs still meets ``offset_calibrated``.
     - serious
     - Project rows ``search`` (16 samples at tt, slow and fast) and ``search_typical`` (tt, one run)
       on ``chan.search_err_codes``, bounded at -2.8 to +1.8 codes by the keep rule (-1 to 0), the
       latch offset over the calibration step (3 sigma, 1.0 code at slow), the DAC's INL (0.7 code)
       and settling (0.1 code).
     - ``signoff run signoff/gurmic.toml``: -1.79 to +0.37 codes over 48 samples and the nominal
       runs; planted fault ``latch_inputs_swapped`` (latch inputs swapped in the analog top) moves
       ``search_typical`` to +31.5 codes with the offset still at -13.9 mV, caught.
   * - D2
     - A common-mode kick at every carrier edge: excn moved 3 to 5 ns before excp, and its
       pull-down was three times stronger than excp's pull-up; the input common mode swung -137 to
       +88 mV about V_CM at tt and -182 to +169 mV at slow.
     - moderate
     - Equal final inverters driven from one node, through an inverter and through a transmission
       gate of matched delay, with a cross-coupled pair between their inputs (design note 31).
     - ``chan.drv_skew_ns`` (-0.11 to +0.18 ns over every chan run) and ``chan.cm_exc_mv`` (-52 to
       +29 mV, static input common mode included) at every corner and sample.
   * - D3
     - The settling figure could only be a carrier-period end (20.5, 25.5 us), so one period of
       delay failed the row although the output may settle sooner, and the margin was invisible.
     - moderate
     - Each edge's pulse judged against the last pulse of its own direction within 1%, and the time
       taken where the first settled pulse has delivered 99% of its area.
     - ``chan.t_settle_us`` (16.5 to 18.9 us over every chan run); known answers in
       ``tests/test_chan_post.py`` (late pulses of one direction, each direction, a slower pulse).
   * - D4
     - The loop bench's calibration-state operating point converged only through ngspice's
       transient fallback at slow, so pm_cal could be linearised at an unsettled point.
     - moderate
     - Nodesets from the running state on the bias cell and the stage-1 loads; the operating point
       then converges directly at every corner and crossing (design note 33).
     - Project row ``cal_op_settled``: the op against the end of a 30 us transient from power-up,
       6 uV at slow, on the extracted core (loops broken at its port pairs).
   * - D5
     - The wake bench stopped in ngspice with "timestep too small" once the synthesised logic
       switched on the solved vddl node, so ``wakeup_reset`` could not be judged.
     - serious
     - The bench's clock as a PWL with a corner every 0.1 ns on its edges, plus ``option trtol=1``
       (design note 29); a setting of the bench, not of the circuit.
     - Row ``wakeup_reset``: ``wake.bad_wakeups`` = 0 at tt, slow and fast, on the synthesised netlist
       first and now on the routed one with the same settings; every measure of the bench succeeds
       (its may_fail list is gone).
   * - D6
     - The gate-level Icarus run of the logic's bench failed 306 of 751 checks through a race in the
       bench (a time read after ``wait`` that an ``always`` block wrote on the same event).
     - moderate
     - The waiting task takes the time itself; ``make logic`` runs the bench on the RTL and on the
       synthesised netlist with the kit's cell models (design note 30).
     - ``make logic`` in CI: 751 of 751 on the RTL, the synthesised and the routed netlist; planted
       fault ``search_short_wait`` fails every run.
   * - X1
     - Corner crossings at 1.08 V (outside CI): headroom 31.5 mV on S3's tail at ss, 85 C, bcs
       passives, and 43.7 mV on S1's pair at ff, 85 C, wcs passives, against the project's 50 mV;
       every locked row met at every crossing, the loop's least margin 53.2 deg (ss, 85 C, bcs).
     - moderate
     - The bias gives S3, the CMFB and the DAC 0.75 uA in place of 1 uA (outputs XMO3 to XMO5 at
       2.25 um), so S3's tail and the S3 stack keep their room at bcs; a first try on S3 alone
       starved S1's pair through the CMFB (design notes 32, 57 and 58).
     - ``make crossings`` (``doc/crossings.md``): headroom 53.8 mV at worst (ff, 85 C, wcs,
       1.08 V, schematic op), every locked row run there met.

Review of the plan for the drawn core, the model and the flow
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - A fault reruns its whole row at every corner and sample: a fault on the 48-run chan row
       would add 25 to 30 minutes to CI.
     - moderate
     - Circuit faults aim at one-run rows at tt; the layout fault lives in the core's own
       configuration.
     - ``latch_inputs_swapped`` on ``search_typical`` (one chan run);
       ``layout_s3_finger_swapped`` in ``signoff/gurmic_tia.toml`` (caught by lvs).
   * - P2
     - Once the core has its layout key, nested net probes and device probes void chan, op and
       noise.
     - serious
     - V_CM and the loop break points are ports of the core; device figures read on the core's
       unlisted subcircuits, which stay schematic.
     - ``chan`` reads ``v(xafe.vcm)``; ``op`` (headroom) and ``noise_parts`` (R_F share) on
       ``gurmic_tia_amp`` and ``gurmic_tia_fb``, marked schematic; ``noise.in_fa`` on the extraction.
   * - P3
     - pd and wake include the routed netlist when they load, so a flow run inside the flow bench
       comes too late on a clean clone.
     - moderate
     - The flow runs in ``make build``; the flow bench reads its reports.
     - ``make build`` runs ``flow/run.sh``, and the ``flow`` bench reads its reports (rows
       ``logic_routed``, ``logic_setup_slack``, ``logic_hold_slack``).
   * - P4
     - A DAC or latch slip moves no model figure, and a CI bench cannot read sigmas from other
       benches.
     - moderate
     - The model prints its own transimpedance and bandwidth; its fault is an R_F or C_F slip; the
       long statistics read CI's values in a make target.
     - ``model.tz_mohm`` and ``model.bw_mhz`` from the model's equations with parameters from block
       runs at each corner, rows ``model_agreement`` and ``model_transimpedance``; planted fault
       ``layout_rf_segment_length`` (R_F's fixed segments drawn at half length) caught by
       ``model_transimpedance``; ``make model-stats`` reads the spreads from a sign-off run's
       ``spec/values.csv`` (``doc/model_stats.md``).
   * - P5
     - Two fixes were to be proven on views that later work replaces (D4 on schematic loop breaks,
       D5 on the synthesised netlist).
     - moderate
     - D4 after the loops are broken in the extracted core; wake rerun at three corners on the routed
       netlist before switching.
     - D4: ``cal_op_settled`` on the extracted core. D5: wake on the routed netlist at tt, slow and
       fast before switching (0, 1 and 0 bad wake-ups, the one at slow a port-buffer glitch behind
       the clamps, design note 48), then 0 at each on the final deck.

Review of the drawn core, the model and the flow (after they landed)
--------------------------------------------------------------------

The landed core, model and flow were read again as a design review, with reruns. No met row was
found false; the findings below made rows weaker than they read or left a requirement unshown.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - The results tables took each figure's view from a fixed dictionary, and its test fed a
       "schematic" netlist and expected "extracted"; signoff's values.csv says "schematic" for any
       deck with a schematic cell in it.
     - serious
     - The view of every figure is read from the run that made it (``benches/deck_view.py``): a
       deck is extracted when its instance hierarchy reaches a cell that the run's cells.spice holds
       as Magic's extraction. A missing or garbled deck, or runs of one row that disagree, fail.
     - ``tests/test_deck_view.py`` and ``tests/test_datasheet_table.py`` on hand-written run
       folders (both views, a missing and a garbled deck); the README and datasheet tables and
       ``doc/crossings.md`` are generated that way.
   * - E2
     - Only cal, lclk and cmp carried 5 fF; bias, DAC, latch, header, always-on cell and the
       inter-block nets carried none. 30 fF on l1p/l1n, 20 fF on outp/outn and 10 fF on fbp/fbn
       moved pm_dm at slow from 58.43 to 58.12 deg.
     - serious
     - One rule, C = 0.173 fF/um x 31.8 um x (pins - 1), the signal-wire capacitance of the flow
       platform's setRC.tcl over the drawn core's own mean segment length, written into every
       schematic cell and into ``cells/gurmic_afe_wires.sp`` by ``benches/wire_loads.py``; the block
       benches instantiate that subcircuit on the nets they join (design note 52).
     - ``tests/test_wire_loads.py`` (the committed cells match the rule, every bench wires every
       port); every row rerun: pm_dm -0.4 deg, bias start-up +0.17 to +0.26 us, latch decision
       time about doubled, all rows met.
   * - E3
     - The locked power-down row ran at tt, ss and ff only; sf and fs never ran.
     - serious
     - ``signoff/gurmic_leak.toml`` runs pd (whole channel, extracted core, routed logic at
       transistor level) at sf and fs, 85 C, 1.08 and 1.32 V, against the locked
       ``gurmic_leak.limits.toml``.
     - Locked row ``powerdown_current_mixed`` in CI: 29.7 and 39.3 nA at sf, 26.0 and 51.1 nA at fs
       (1.08 and 1.32 V, CI's run at 99ad408), against 200 nA.
   * - E4
     - Both circuit faults (bias start-up, latch inputs) were caught by transistor rows; the fault
       that moved a model figure was in the layout.
     - moderate
     - Project row ``model_supply_current`` (``model.i_run_ua`` at most 160 uA at tt, the model's
       own supply current in RUN) and planted fault ``bias_rb_half_length`` (R_B drawn at half
       length in ``cells/gurmic_bias.sp``).
     - CI's fault check: the patched copy reads 196.8 uA against 112.3 uA clean (CI's run at
       99ad408).
   * - E5
     - Documents named runs that cannot have made them, or none (crossings, model statistics,
       curves, current table, area and cell counts).
     - moderate
     - Every generating target writes the commit, tree state, date and command into its run
       folder before its first run (``benches/run_stamp.py``), and the document reads it from
       there: ``make crossings``, ``make model-stats``, ``make curves``, ``make currents``,
       ``make flow-cells``, ``make pair-caps``.
     - ``tests/test_run_stamp.py`` and the generators' tests; the documents regenerated in this
       landing.
   * - E6
     - ``make crossings`` discarded each run's exit status; a row read met when one supply point
       printed; rows not run vanished; the datasheet marked a row met on one corner's value.
     - moderate
     - Each run's status is kept and a failed run fails the target; every sweep point must print;
       rows not run are listed by name; the wording is "every locked row run there"; a row with a
       corner or supply point missing is "incomplete".
     - ``tests/test_crossings_report.py``, ``tests/test_datasheet_table.py``; ``doc/crossings.md``.
   * - E7
     - Extracted pair capacitances up to 37% apart: outp 69.4 against outn 60.5 fF (three Metal4
       tracks under outp's C_M block only), f8b beside a vss rail for 86 um (30.9 against
       21.2 fF), R_p b far from its string (cpa 28.9 against cpb 21.7 fF).
     - moderate
     - Core redrawn: C_s and the V_CM cap beside the C_M blocks so that no track passes under
       them, outputs mirrored about one gap, the R_F channel mirrored between a shield and the
       dummies' rail, R_p a and b both at the fixed row's end, cpa/cpb between vss tracks
       (design notes 60 to 64).
     - ``make pair-caps`` (README, layout section): 27 pairs, none outside 5% or 2 fF (7 before);
       the core's rows rerun on the new extraction.
   * - E8
     - S2 and the CMFB pair had no end dummies; x2p carried both end drain strips (1.36 against
       0.76 um^2).
     - minor
     - Both pairs drawn D AA BB BB AA D in 1 um fingers: common centroid, each drain net on two
       inner strips, the dummies on the tail (design note 64).
     - LVS in ``signoff/gurmic_tia.toml``; the extraction gives every S2 drain finger 0.19 um^2.
   * - E9
     - The layout script wired with about forty bare coordinates over three track helpers, and one
       conditional had identical branches.
     - minor
     - ``layout/gurmic_tia.tcl`` rewritten around one placement table and one track table (net to
       Metal3 x and Metal4 y); the script stops on a pin off its track or two tracks too close.
     - ``make layout`` in CI; DRC and LVS in ``signoff/gurmic_tia.toml``.
   * - E10
     - Latch characterised at vdd - 0.5 V against the core's vdd - 0.39 V; the model's idle
       currents from operating points; the start bench's loads not the core's receivers; the
       layout fault's patch comment false; flow.electrical_violations held by no row.
     - minor
     - Latch inputs at vdd - 0.4 V (the op bench's output common mode spans 0.376 to 0.434 V below
       vdd), the second of two evaluations read; ``benches/model_idle.sp``, a 40 us transient from
       power-up; the core's diodes and pull-downs and the real DAC on the bias outputs; the patch
       comment from LVS of the patched copy; locked row ``logic_electrical``.
     - Rows ``latch_offset_sigma`` and ``latch_offset_sigma_corners``, ``model_agreement``,
       ``bias_startup``, ``logic_electrical``; the patch's comment (design notes 53 to 56).

Review of the plan for the baseband path
----------------------------------------

The plan for the demodulator and the low-pass filter was reviewed against the specification and
the landed circuits, with its arithmetic redone, before the blocks were designed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - A second-order filter at 20 kHz leaves 1.17% of ripple at tt (1.54% at 85 C), settles in
       63 us at -20 C, and the search's trial steps would drive it to its rails.
     - serious
     - Third order near 38 kHz, the resistors trimmed by the TIA's gain-trim code so that the
       cut-off follows the trimmed sheet (an untrimmed network spread from 24.9 to 64.5 kHz, design
       note 67); the capacitors shorted while run = 0.
     - Rows ``lpf_cutoff``, ``lpf_rejection``, ``bb_ripple`` and ``bb_settling`` at tt, slow and
       fast (``lpf`` and ``bb`` benches); row ``bb_hold`` (the baseband during the search, in the
       same ``bb`` run).
   * - B2
     - With R1 = 400 kOhm the filter's resistors alone match the TIA's folded noise.
     - serious
     - The filter's sources are in the noise estimate; R3 cut from 500 to 102 kOhm, R0 + R1 near
       390 kOhm, the OTA's pair doubled (design notes 84 to 86).
     - ``bbnoise`` bench, row ``bb_noise`` (TIA, filter resistors, OTA and switches apart). Not
       met: 151 to 161 zF/rtHz against 150, in ``signoff/pending``.
   * - B3
     - The OTA's input and output common modes from the plan's formula left a one-stage pair 0.05 V
       at full scale, with DC in the rhigh network.
     - serious
     - Two-stage OTA with its CMFB reference on the TIA's vcm node, so both common modes sit at
       V_CM and no DC flows in the network.
     - ``op`` bench: the filter's devices join the headroom rule at rest and at +-0.1 V a side
       (row ``headroom`` at 1.08 and 1.32 V).
   * - B4
     - At slow the PTAT bias gives the OTA 0.54 times its current; a one-stage gain of 40 dB puts
       the DC gain 6 to 10% low.
     - serious
     - Two stages, Miller compensation with a nulling resistor.
     - Rows ``lpf_ota_gain`` (>= 60 dB) and ``lpf_ota_gbw`` (>= 2 MHz) at slow, tt and fast,
       ``lpf_phase_margin`` and ``lpf_cm_phase_margin`` (``lpf_loop`` bench).
   * - B5
     - An operating point sees neither the switches' charge injection nor the drawn core's common
       mode turned differential.
     - serious
     - Demodulator gates matched so that their charge stays common mode; the baseband offset read
       from the transient.
     - Row ``bb_offset`` from the ``bb`` run on the extracted core, (V(+10 fF) + V(-10 fF))/2,
       beside ``lpf_offset`` over 16 mismatch samples of the filter alone.

Findings after the baseband path landed
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - en falls in RUN with car high, car stays high: excp stays high, 34 to 102 uA.
     - serious
     - Keeper pull-downs footed by run (design note 90).
     - Rows ``powerdown_current_car_high`` and ``powerdown_current_car_high_mixed``, ``pd_car`` bench.
   * - F2
     - The datasheet's wake-up settling figures hold for the chan bench's carrier phase only; at
       another the first pulse comes up to one carrier period later.
     - minor
     - Datasheet sections 1 and 7 name the phase and the shift.
     - ``chan`` bench, one phase.
