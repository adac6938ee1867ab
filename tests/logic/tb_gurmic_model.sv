// ================================================================================================
// tb_gurmic_model.sv  Self-checking bench of gurmic_ctrl inside the channel model
// ================================================================================================
`timescale 1ns/1ps
`default_nettype none

module tb_gurmic_model;

    localparam real TCLK = 500.0;    // 2 MHz
    localparam real TCAR = 5000.0;   // 200 kHz

    logic       clk = 1'b0, en = 1'b0, car = 1'b0;
    real        vos_raw = 0.0, vos_latch = 0.0, delta_scale = 1.0, vos_lpf = 0.0;
    real        vout, idd, bbp, bbn;
    logic [5:0] d;
    logic       cal, lclk, run, rdy, cmp;

    gurmic_model dut (.clk(clk), .en(en), .car(car), .vos_raw(vos_raw), .vos_latch(vos_latch),
                      .delta_scale(delta_scale), .vos_lpf(vos_lpf), .vout(vout), .bbp(bbp), .bbn(bbn),
                      .idd(idd), .d(d), .cal(cal), .lclk(lclk), .run(run), .rdy(rdy), .cmp(cmp));

    // ---- clock (can be stopped) and carrier ----
    bit clk_on = 1'b1;
    always begin
        #(TCLK / 2);
        if (clk_on) clk = ~clk;
    end
    realtime t_car_rise = 0.0;
    initial begin
        #1234.5;
        forever begin
            #(TCAR / 2) car = ~car;
            if (car) t_car_rise = $realtime;
        end
    end

    // ---- bookkeeping ----
    int failures = 0, checks = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit at_powerdown();
        return d === 6'd32 && cal === 1'b0 && lclk === 1'b0 && run === 1'b0 && rdy === 1'b0;
    endfunction

    // the keep rule on an ideal trim characteristic, x in steps: the largest code still positive
    function automatic int expected_code(input real x);
        expected_code = 0;
        for (int c = 0; c < 64; c++)
            if (x - (c - 32.0) > 0.0) expected_code = c;
    endfunction

    // DC gain from the amplifier's input to the output while cal = 1, R_p to V_CM
    function automatic real cal_gain();
        real k;
        k = dut.r_p / (dut.r_f + dut.r_p);
        cal_gain = dut.a0 / (1.0 + dut.a0 * k);
    endfunction

    int n_lclk = 0;
    always @(posedge lclk) n_lclk++;

    // mean of vout over one carrier period from the next rising carrier edge, and the demodulated
    // pulse area over the same period (+1 while car is high, -1 while it is low)
    real period_mean, period_area;
    task automatic one_period();
        real sum, area;
        int  n;
        @(posedge car);
        sum = 0.0; area = 0.0; n = 0;
        repeat (500) begin
            #10.0;
            sum += vout;
            area += (car ? 1.0 : -1.0) * vout * 10.0e-9;
            n++;
        end
        period_mean = sum / n;
        period_area = area;
    endtask

    // ---- one wake-up from power-down: sequence, code, release, residual and pulses ----
    task automatic wake_and_check(input real x, input string tag);
        realtime t_en, t_cal, t_rdy, t_run;
        int  want;
        real residual, area;
        vos_raw = x * dut.lsb;
        want = expected_code(x - vos_latch / (cal_gain() * dut.lsb));
        n_lclk = 0;
        en = 1'b1;
        t_en = $realtime;
        #1;
        check(idd == dut.i_run, $sformatf("%s: supply current %.3g A after en, not the running %.3g A", tag, idd, dut.i_run));

        wait (cal === 1'b1);
        t_cal = $realtime;
        check(t_cal - t_en > 2 * TCLK - 1 && t_cal - t_en <= 3 * TCLK + 1,
              $sformatf("%s: cal rose %0.1f ns after en (sync: 2 to 3 cycles)", tag, t_cal - t_en));
        check(d === 6'd32, $sformatf("%s: d = %0d at the start of PRE", tag, d));
        #(TCLK);
        check(idd == dut.i_cal, $sformatf("%s: supply current %.3g A in PRE, not %.3g A", tag, idd, dut.i_cal));

        wait (rdy === 1'b1);
        t_rdy = $realtime;
        check(t_rdy - t_cal == 28 * TCLK, $sformatf("%s: rdy %0.1f cycles after cal, not 28", tag, (t_rdy - t_cal) / TCLK));
        check(n_lclk == 6, $sformatf("%s: %0d latch decisions, not 6", tag, n_lclk));
        check(d === want, $sformatf("%s: offset %.2f steps found code %0d, expected %0d", tag, x, d, want));

        wait (run === 1'b1);
        t_run = $realtime;
        check(car === 1'b0 || t_run - t_car_rise <= TCLK,
              $sformatf("%s: released %0.1f ns into the carrier's high phase", tag, t_run - t_car_rise));
        check(t_run - t_rdy <= TCAR / 2 + 3 * TCLK, $sformatf("%s: run %0.1f ns after rdy", tag, t_run - t_rdy));
        check(idd == dut.i_run, $sformatf("%s: supply current %.3g A in RUN, not %.3g A", tag, idd, dut.i_run));

        // settled: the residual is the offset at the found code, and each carrier edge gives the
        // transimpedance times 2 delta VDD
        #(22000.0 - ($realtime - t_en));
        one_period();
        residual = (x - (want - 32.0)) * dut.lsb * dut.a0 / (1.0 + dut.a0);
        check($abs(period_mean - residual) < 0.05 * dut.lsb,
              $sformatf("%s: offset in RUN %.4f mV, expected %.4f mV", tag, period_mean * 1e3, residual * 1e3));
        if (want > 0 && want < 63 && vos_latch == 0.0)
            check(period_mean > 0.0 && period_mean <= 1.01 * dut.lsb,
                  $sformatf("%s: residual %.4f mV is not within one step above zero", tag, period_mean * 1e3));
        area = 2.0 * 2.0 * dut.r_f * dut.a0 / (1.0 + dut.a0) * 2.0 * dut.delta * dut.vdd;
        check($abs(period_area / area - 1.0) < 0.01,
              $sformatf("%s: pulse area %.4g V s over a period, expected %.4g", tag, period_area, area));
        check(d === want && cal === 1'b0 && run === 1'b1 && rdy === 1'b1, $sformatf("%s: RUN state lost", tag));
    endtask

    // Baseband after the filter settles: the sign of delta, and the rectified mean 4 Z V f_car delta
    // times the filter's gain, over one carrier period.
    task automatic baseband_check(input real scale, input string tag);
        real sum, expected;
        delta_scale = scale;
        #(12.0 * dut.lpf_tau() * 1.0e9);
        @(posedge car);
        sum = 0.0;
        repeat (500) begin
            #10.0;
            sum += bbp - bbn;
        end
        expected = dut.lpf_gain * 4.0 * 2.0 * dut.r_f * dut.a0 / (1.0 + dut.a0) * dut.vdd * (1.0e9 / TCAR)
                   * scale * dut.delta;
        check(sum / 500 * scale > 0.0, $sformatf("%s: bbp - bbn %.3f mV has the wrong sign", tag, sum / 500 * 1e3));
        check($abs(sum / 500 / expected - 1.0) < 0.01,
              $sformatf("%s: bbp - bbn %.3f mV, expected %.3f mV", tag, sum / 500 * 1e3, expected * 1e3));
        check(bbp == -bbn, $sformatf("%s: bbp %.4f mV and bbn %.4f mV not about V_CM", tag, bbp * 1e3, bbn * 1e3));
    endtask

    task automatic power_down(input string tag);
        en = 1'b0;
        #1;
        check(at_powerdown(), $sformatf("%s: outputs not at power-down right after en fell", tag));
        check(idd == dut.i_pd, $sformatf("%s: supply current %.3g A in power-down", tag, idd));
        #(2 * TCLK);
        check(vout == 0.0, $sformatf("%s: output %.4f mV with the channel off", tag, vout * 1e3));
        check(bbp == 0.0 && bbn == 0.0, $sformatf("%s: baseband %.4f mV with the channel off", tag, (bbp - bbn) * 1e3));
    endtask

    // offsets in trim steps: both signs, the extremes of the range and beyond it
    real offsets[] = '{0.5, -0.5, 3.3, -7.6, 12.5, -17.2, 24.7, -26.4, 31.2, -31.8, 31.9, 38.0, -45.0, 2.1};
    int  want;

    initial begin
        #(0.37 * TCLK);
        check(at_powerdown(), "outputs not at power-down before en");

        // ---- searches across and beyond the trim range, each at another carrier phase ----
        foreach (offsets[i]) begin
            #(113.0 + 731.0 * i);
            wake_and_check(offsets[i], $sformatf("offset %.1f", offsets[i]));
            power_down($sformatf("offset %.1f", offsets[i]));
        end

        // ---- the latch's offset counts divided by the calibration gain: 3 mV moves the keep
        // threshold by 0.68 steps ----
        vos_latch = 3.0e-3;
        wake_and_check(4.3, "latch offset +3 mV");
        power_down("latch offset +3 mV");
        vos_latch = -3.0e-3;
        wake_and_check(-9.5, "latch offset -3 mV");
        power_down("latch offset -3 mV");
        vos_latch = 0.0;

        // ---- en dropped mid-search, then a new search ----
        vos_raw = 12.5 * dut.lsb;
        n_lclk = 0;
        en = 1'b1;
        wait (n_lclk == 3);
        #(0.3 * TCLK);
        power_down("en low mid-search");
        #(3 * TCLK);
        check(at_powerdown(), "en low mid-search: left power-down");
        wake_and_check(-6.5, "re-search after en drop");

        // ---- en dropped in RUN, then a new search ----
        power_down("en low in RUN");
        #(1.7 * TCLK);
        wake_and_check(22.5, "re-search after RUN");

        // ---- rectified sign: positive delta gives positive bbp - bbn, negative delta negative ----
        baseband_check(1.0, "delta +10 fF");
        baseband_check(-1.0, "delta -10 fF");
        baseband_check(0.5, "delta +5 fF");
        delta_scale = 1.0;

        // ---- clock stopped in RUN: the code, the release and the pulses hold ----
        want = d;
        clk_on = 1'b0;
        #(10 * TCLK);
        one_period();
        check(d === want && run === 1'b1 && rdy === 1'b1 && cal === 1'b0, "RUN lost with the clock stopped");
        check($abs(period_area / (8.0 * dut.r_f * dut.a0 / (1.0 + dut.a0) * dut.delta * dut.vdd) - 1.0) < 0.01,
              "pulses changed with the clock stopped");
        power_down("en low with the clock stopped");
        clk_on = 1'b1;
        #(4 * TCLK);

        $display("%0d checks, %0d failed", checks, failures);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "%0d of %0d checks failed", failures, checks);
        $finish(0);
    end

    // a hung sequence is a failure
    initial begin
        #2.0e6;
        $display("FAIL at %0.1f ns: time-out", $realtime);
        $display("failures = %0d", failures + 1);
        $fatal(1, "time-out");
    end

endmodule

`default_nettype wire
