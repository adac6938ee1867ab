// ================================================================================================
// gurmic_model_run.sv  Small-signal figures and wake-ups of the channel model
// ================================================================================================
`timescale 1ns/1ps
`default_nettype none

module gurmic_model_run;

    localparam real TCLK   = 500.0;     // 2 MHz
    localparam real TCAR   = 5000.0;    // 200 kHz
    localparam real T_WAKE = 40000.0;   // en high a wake-up
    localparam int  SAMPLES = 20000;
    localparam real HOLD_TAUS = 12.0;   // a baseband level is held this many filter time constants

    logic clk = 1'b0, car = 1'b0, en = 1'b0;
    real  vos_raw = 0.0, vos_latch = 0.0, delta_scale = 1.0, vos_lpf = 0.0;
    real  vout, idd, bbp, bbn;
    logic [5:0] d;
    logic cal, lclk, run, rdy, cmp;

    gurmic_model dut (.clk(clk), .en(en), .car(car), .vos_raw(vos_raw), .vos_latch(vos_latch),
                      .delta_scale(delta_scale), .vos_lpf(vos_lpf), .vout(vout), .bbp(bbp), .bbn(bbn),
                      .idd(idd), .d(d), .cal(cal), .lclk(lclk), .run(run), .rdy(rdy), .cmp(cmp));

    // ---- clock and carrier, free-running ----
    always #(TCLK / 2) clk = ~clk;
    initial begin
        #1000.0;
        forever #(TCAR / 2) car = ~car;
    end

    // ---- record of one wake-up: vout half a step off the model's grid, excitation edges ----
    real     wave [0:SAMPLES - 1];
    int      n_wave = 0;
    bit      recording = 1'b0;
    realtime t_start;
    real     edge_time [0:63];
    int      edge_sign [0:63];
    int      n_edges = 0;

    initial begin
        #(dut.step / 2.0);
        forever begin
            if (recording && n_wave < SAMPLES) begin
                wave[n_wave] = vout;
                n_wave++;
            end
            #(dut.step);
        end
    end
    wire excp = run & car;
    always @(posedge excp) if (recording && n_edges < 64) begin
        edge_time[n_edges] = $realtime;
        edge_sign[n_edges] = 1;
        n_edges++;
    end
    always @(negedge excp) if (recording && n_edges < 64) begin
        edge_time[n_edges] = $realtime;
        edge_sign[n_edges] = -1;
        n_edges++;
    end

    function automatic int sample_at(input real t);
        sample_at = int'((t - t_start) / dut.step - 0.5);
        if (sample_at < 0) sample_at = 0;
        if (sample_at > n_wave) sample_at = n_wave;
    endfunction

    function automatic real integral(input int first, input int last, input real level);
        integral = 0.0;
        for (int k = first; k < last; k++) integral += (wave[k] - level) * dut.step;
    endfunction

    // ---- figures of one wake-up ----
    real vos_cal, t_settle, code_best, search_err;
    int  code_found;

    task automatic measure();
        real pulse [0:63];
        real reference [0:1];
        int  first, last, j, settled, k, whole;
        real level, running, target;
        bit  ok;

        code_found = d;

        // best code: where a straight line through the trim characteristic crosses zero
        begin
            real sx, sy, sxx, sxy, slope, icpt;
            sx = 0.0; sy = 0.0; sxx = 0.0; sxy = 0.0;
            for (int c = 0; c < 64; c++) begin
                sx += c; sy += dut.vos_at(c); sxx += c * c; sxy += c * dut.vos_at(c);
            end
            slope = (64.0 * sxy - sx * sy) / (64.0 * sxx - sx * sx);
            icpt = (sy - slope * sx) / 64.0;
            code_best = -icpt / slope;
            search_err = code_found - code_best;
        end

        // calibrated offset: mean over the last whole carrier period, rising edge to rising edge
        whole = -1;
        for (j = n_edges - 3; j >= 0; j--)
            if (edge_sign[j] == 1 && whole < 0) whole = j;
        if (whole < 0 || n_edges < 7) begin
            vos_cal = 1.0e9;
            t_settle = 1.0e9;
            return;
        end
        first = sample_at(edge_time[whole]);
        last = sample_at(edge_time[whole + 2]);
        vos_cal = integral(first, last, 0.0) / ((last - first) * dut.step);

        // pulse areas of every whole half period, and the last one of each direction
        for (j = 0; j + 1 < n_edges; j++)
            pulse[j] = edge_sign[j] * integral(sample_at(edge_time[j]), sample_at(edge_time[j + 1]), vos_cal);
        reference[0] = pulse[n_edges - 2];
        reference[1] = pulse[n_edges - 3];
        settled = n_edges - 2;
        for (j = n_edges - 2; j >= 0; j--) begin
            ok = 1'b1;
            for (k = j; k < n_edges - 1; k++)
                if ($abs(pulse[k] - reference[(n_edges - 2 - k) % 2]) > 0.01 * $abs(reference[(n_edges - 2 - k) % 2]))
                    ok = 1'b0;
            if (ok) settled = j;
        end

        // within that pulse, the time from which its running integral stays within 1% of its area
        first = sample_at(edge_time[settled]);
        last = sample_at(edge_time[settled + 1]);
        target = pulse[settled];
        running = 0.0;
        t_settle = edge_time[settled];
        for (k = first; k < last; k++) begin
            running += edge_sign[settled] * (wave[k] - vos_cal) * dut.step;
            if ($abs(running - target) > 0.01 * $abs(target))
                t_settle = t_start + (k + 1.5) * dut.step;
        end
        t_settle = t_settle - t_start;
    endtask

    // ---- baseband levels ----
    // Each level is held HOLD_TAUS filter time constants, then bbp - bbn is averaged over one
    // carrier period from a rising carrier edge, half a step off the model's grid.
    real level_scale [0:4];
    real level_mean [0:4];
    real level_ripple [0:4];
    real level_start [0:4];
    int  n_levels = 0;

    task automatic hold_levels();
        real sum, low, high;
        for (int k = 0; k < n_levels; k++) begin
            delta_scale = level_scale[k];
            level_start[k] = $realtime;
            #(HOLD_TAUS * dut.lpf_tau() * 1.0e9);
            @(posedge car);
            #(dut.step / 2.0);
            sum = 0.0;
            low = bbp - bbn;
            high = low;
            for (int j = 0; j < int'(TCAR / dut.step); j++) begin
                sum += bbp - bbn;
                if (bbp - bbn < low) low = bbp - bbn;
                if (bbp - bbn > high) high = bbp - bbn;
                #(dut.step);
            end
            level_mean[k] = sum / int'(TCAR / dut.step);
            level_ripple[k] = high - low;
        end
    endtask

    // one wake-up held at the baseband levels from the release on, then 2 us of power-down
    int code_held;
    task automatic wake_and_hold(input real delay);
        #(delay);
        en = 1'b1;
        wait (run === 1'b1);
        hold_levels();
        code_held = d;
        en = 1'b0;
        #2000.0;
    endtask

    // one wake-up: en rises after a given delay, stays high T_WAKE, then falls for 2 us
    task automatic wake(input real delay);
        #(delay);
        n_wave = 0;
        n_edges = 0;
        en = 1'b1;
        t_start = $realtime;
        recording = 1'b1;
        #(T_WAKE);
        recording = 1'b0;
        measure();
        en = 1'b0;
        #2000.0;
    endtask

    // ---- modes ----
    integer seed = 1;
    int     wakes = 0;
    real    mean_raw_mv = 0.0, sigma_raw_mv = 0.0, sigma_latch_mv = 0.0, sigma_unit = 0.0;
    real    mean_lpf_mv = 0.0, sigma_lpf_mv = 0.0;
    real    value_mv;
    string  out_path, wave_path;
    integer out, wave_file = 0;

    // draws of one wake-up; the filter's offset comes last, so that the wake-ups without it keep
    // the draws that they had before the filter was modelled
    task automatic draw(input bit with_lpf);
        vos_raw = (mean_raw_mv + sigma_raw_mv * $dist_normal(seed, 0, 1000000) / 1.0e6) * 1.0e-3;
        vos_latch = sigma_latch_mv * $dist_normal(seed, 0, 1000000) / 1.0e6 * 1.0e-3;
        dut.draw_dac(sigma_unit, seed);
        if (with_lpf) vos_lpf = (mean_lpf_mv + sigma_lpf_mv * $dist_normal(seed, 0, 1000000) / 1.0e6) * 1.0e-3;
    endtask

    task automatic read_draws();
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("mean_raw_mv=%f", mean_raw_mv));
        void'($value$plusargs("sigma_raw_mv=%f", sigma_raw_mv));
        void'($value$plusargs("sigma_latch_mv=%f", sigma_latch_mv));
        void'($value$plusargs("sigma_unit=%f", sigma_unit));
        void'($value$plusargs("mean_lpf_mv=%f", mean_lpf_mv));
        void'($value$plusargs("sigma_lpf_mv=%f", sigma_lpf_mv));
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "wakes and levels need +out=FILE");
        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "cannot write %s", out_path);
    endtask

    // bbp - bbn at every step, for +bb_wave=FILE
    initial begin
        wait (wave_file != 0);
        #(dut.step * ($floor($realtime / dut.step) + 1.5) - $realtime);
        forever begin
            $fdisplay(wave_file, "%.1f %.6e", $realtime, bbp - bbn);
            #(dut.step);
        end
    end

    initial begin
        #1;
        if ($test$plusargs("ac")) begin
            $display("tz_mohm = %.6f", dut.z_mag(200.0e3, 1'b0) / 1.0e6);
            $display("bw_mhz = %.6f", dut.bandwidth() / 1.0e6);
        end

        if ($value$plusargs("vos_raw_mv=%f", value_mv)) begin
            vos_raw = value_mv * 1.0e-3;
            if ($value$plusargs("vos_latch_mv=%f", value_mv)) vos_latch = value_mv * 1.0e-3;
            wake(317.0);
            $display("vos_cal_mv = %.4f", vos_cal * 1.0e3);
            $display("code = %0d", code_found);
            $display("search_err_codes = %.3f", search_err);
            $display("t_settle_us = %.3f", t_settle / 1.0e3);
        end

        // baseband at -10 and +10 fF, as the bb bench steps it
        if ($test$plusargs("bb")) begin
            if ($value$plusargs("vos_lpf_mv=%f", value_mv)) vos_lpf = value_mv * 1.0e-3;
            if ($value$plusargs("bb_wave=%s", wave_path)) begin
                wave_file = $fopen(wave_path, "w");
                if (wave_file == 0) $fatal(1, "cannot write %s", wave_path);
            end
            level_scale[0] = -1.0;
            level_scale[1] = 1.0;
            n_levels = 2;
            wake_and_hold(317.0);
            $display("bb_sens_mv_ff = %.6f", (level_mean[1] - level_mean[0]) * 1.0e3 / (2.0 * dut.delta * 1.0e15));
            $display("bb_vos_mv = %.6f", (level_mean[1] + level_mean[0]) / 2.0 * 1.0e3);
            $display("bb_ripple_mv = %.6f", level_ripple[1] * 1.0e3);
            $display("bb_hold_us = %.4f", HOLD_TAUS * dut.lpf_tau() * 1.0e6);
            $display("bb_step_us = %.4f", level_start[1] / 1.0e3);
        end

        // wake-ups at full scale
        if ($value$plusargs("wakes=%d", wakes)) begin
            read_draws();
            $fdisplay(out, "wake,vos_raw_mv,vos_latch_mv,code,code_best,search_err_codes,vos_cal_mv,t_settle_us");
            for (int n = 0; n < wakes; n++) begin
                draw(1'b0);
                delta_scale = 1.0;
                wake(1.0 * $dist_uniform(seed, 0, 4999));
                $fdisplay(out, "%0d,%.5f,%.5f,%0d,%.4f,%.4f,%.5f,%.4f", n, vos_raw * 1.0e3, vos_latch * 1.0e3,
                          code_found, code_best, search_err, vos_cal * 1.0e3, t_settle / 1.0e3);
            end
            $fclose(out);
        end

        // wake-ups held at deflections from -10 to +10 fF (+levels=5) or at zero (+levels=1), one
        // row a level
        if ($value$plusargs("levels=%d", n_levels)) begin
            if (n_levels != 1 && n_levels != 5) $fatal(1, "+levels is 1 or 5, not %0d", n_levels);
            if (!$value$plusargs("count=%d", wakes)) $fatal(1, "+levels needs +count=N");
            read_draws();
            $fdisplay(out, "wake,vos_raw_mv,code,vos_lpf_mv,delta_ff,bb_mv,ripple_mv");
            for (int k = 0; k < n_levels; k++) level_scale[k] = n_levels == 1 ? 0.0 : -1.0 + 0.5 * k;
            for (int n = 0; n < wakes; n++) begin
                draw(1'b1);
                wake_and_hold(1.0 * $dist_uniform(seed, 0, 4999));
                for (int k = 0; k < n_levels; k++)
                    $fdisplay(out, "%0d,%.5f,%0d,%.5f,%.4f,%.6f,%.6f", n, vos_raw * 1.0e3, code_held, vos_lpf * 1.0e3,
                              level_scale[k] * dut.delta * 1.0e15, level_mean[k] * 1.0e3, level_ripple[k] * 1.0e3);
            end
            $fclose(out);
        end

        $finish(0);
    end

endmodule

`default_nettype wire
