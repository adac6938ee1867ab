// =================================================================================================
// tb_gurmic_ctrl.sv  Self-checking bench of the control logic
// =================================================================================================
// The channel is an ideal comparator on v(d) = x - (d - 32) in DAC steps, latched at lclk's
// rising edge; the search must end on the largest code with v(d) > 0, or on 0. A failure ends in
// $fatal, after the "N passed, M failed" line.
`timescale 1ns/1ps
module tb_gurmic_ctrl;

    localparam real TCLK = 500.0;    // 2 MHz
    localparam real TCAR = 5000.0;   // 200 kHz carrier

    logic       clk = 1'b0, en = 1'b0, car = 1'b0;
    logic       rst_n;    // unknown at 0, low from 1 ns: a real edge for the asynchronous reset
    logic       cmp = 1'b0;
    logic [5:0] d;
    logic       cal, lclk, run, rdy;

    gurmic_ctrl dut (.clk(clk), .en(en), .car(car), .cmp(cmp), .rst_n(rst_n),
                     .d(d), .cal(cal), .lclk(lclk), .run(run), .rdy(rdy));

    // ---- stimuli --------------------------------------------------------------------------------
    // clock that can be stopped, carrier with its own phase
    bit clk_on = 1'b1;
    always begin
        #(TCLK/2);
        if (clk_on) clk = ~clk;
    end
    initial begin
        #1234.5;
        forever #(TCAR/2) car = ~car;
    end

    // ---- behavioural channel --------------------------------------------------------------------
    real x = 0.0;   // offset in DAC steps
    always @(posedge lclk) begin
        #5 cmp = (x - (real'(d) - 32.0)) > 0.0;
    end

    // ---- bookkeeping ----------------------------------------------------------------------------
    int n_pass = 0, n_fail = 0;
    task automatic check(input bit ok, input string what);
        if (ok) n_pass++;
        else begin
            n_fail++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic int expected_code(input real xv);
        int c;
        expected_code = 0;
        for (c = 0; c < 64; c++)
            if (xv - (real'(c) - 32.0) > 0.0) expected_code = c;
    endfunction

    function automatic bit at_powerdown();
        return d === 6'd32 && cal === 1'b0 && lclk === 1'b0 && run === 1'b0 && rdy === 1'b0;
    endfunction

    // no unknown output once the first reset has been applied; the gate-level run names its
    // figure with +figure=NAME, so that it does not overwrite the RTL run's x_outputs
    bit watch_x = 1'b0;
    int n_x = 0;
    string x_figure = "x_outputs";
    initial void'($value$plusargs("figure=%s", x_figure));
    always @(d or cal or lclk or run or rdy or posedge clk) begin
        if (watch_x && (^{d, cal, lclk, run, rdy}) === 1'bx) begin
            n_x++;
            if (n_x == 1) $display("FAIL at %0.1f ns: unknown output", $realtime);
        end
    end

    // Rise times of cal, rdy and run are taken by the waiting task itself, because another process
    // on the same edge may run after the wait resumes, which the gate-level run exposes.
    realtime t_en, t_cal_fall, t_car_rise;
    realtime t_lclk_rise[$], t_lclk_fall[$];
    always @(negedge cal)  t_cal_fall = $realtime;
    always @(posedge car)  t_car_rise = $realtime;
    int n_lclk = 0;   // lclk rises since the last clear (waits use this count, not the queue)
    always @(posedge lclk) begin
        t_lclk_rise.push_back($realtime);
        n_lclk++;
    end
    always @(negedge lclk) t_lclk_fall.push_back($realtime);

    // d must hold 32 all through PRE (lclk's first rise is checked by its time)
    bit in_pre = 1'b0;
    int n_pre_bad = 0;
    always @(d) if (in_pre && d !== 6'd32) n_pre_bad++;

    // the enable as the chip makes it: rst_n follows en once vddl is up (here 300 ns later);
    // the synchroniser starts from there (t_en)
    task automatic enable_chip(input realtime phase);
        #(phase);
        en = 1'b1;
        #300 rst_n = 1'b1;
        t_en = $realtime;
    endtask
    task automatic disable_chip();
        en = 1'b0;
        rst_n = 1'b0;
    endtask

    // one wake-up: checks the whole sequence and the code; returns when run is up
    task automatic wake_and_check(input real xv, input string tag);
        realtime tc, t_rdy, t_run;
        int k, want;
        x = xv;
        want = expected_code(xv);
        t_lclk_rise.delete();
        t_lclk_fall.delete();
        n_lclk = 0;
        n_pre_bad = 0;
        wait (cal === 1'b1);
        tc = $realtime;
        check(tc - t_en > 2*TCLK - 1 && tc - t_en <= 3*TCLK + 1,
              $sformatf("%s: cal rose %0.1f ns after en (sync: 2 to 3 cycles)", tag, tc - t_en));
        check(d === 6'd32, $sformatf("%s: d = %0d at the start of PRE", tag, d));
        in_pre = 1'b1;
        wait (n_lclk == 1);
        in_pre = 1'b0;
        check(n_pre_bad == 0, $sformatf("%s: d moved during PRE", tag));
        wait (rdy === 1'b1);
        t_rdy = $realtime;
        check(t_lclk_rise.size() == 6, $sformatf("%s: %0d lclk pulses, not 6", tag, t_lclk_rise.size()));
        for (k = 0; k < t_lclk_rise.size(); k++)
            check(t_lclk_rise[k] - tc == (12.5 + 3*k)*TCLK,
                  $sformatf("%s: lclk pulse %0d at %0.1f cycles after cal, not %0.1f", tag, k,
                            (t_lclk_rise[k] - tc)/TCLK, 12.5 + 3*k));
        #1;
        for (k = 0; k < t_lclk_fall.size(); k++)
            check(t_lclk_fall[k] - t_lclk_rise[k] == TCLK,
                  $sformatf("%s: lclk pulse %0d high for %0.1f ns, not one cycle", tag, k,
                            t_lclk_fall[k] - t_lclk_rise[k]));
        check(t_rdy - tc == 28*TCLK,
              $sformatf("%s: rdy %0.1f cycles after cal, not 28 (PRE 10 + SEARCH 18)", tag, (t_rdy - tc)/TCLK));
        check(cal === 1'b0 && t_cal_fall == t_rdy, $sformatf("%s: cal did not fall with rdy", tag));
        check(d === want, $sformatf("%s: x = %0.1f found code %0d, expected %0d", tag, xv, d, want));
        wait (run === 1'b1);
        t_run = $realtime;
        check(t_run - t_rdy >= TCLK && t_run - t_rdy <= TCAR/2 + 3*TCLK,
              $sformatf("%s: run %0.1f ns after rdy", tag, t_run - t_rdy));
        // released in the carrier's low phase, or at most one cycle into its high phase
        check(car === 1'b0 || $realtime - t_car_rise <= TCLK,
              $sformatf("%s: run released %0.1f ns into the carrier's high phase", tag, $realtime - t_car_rise));
        check(d === want && cal === 1'b0 && lclk === 1'b0 && rdy === 1'b1,
              $sformatf("%s: RUN state wrong", tag));
    endtask

    real offsets[] = '{0.5, -0.5, 7.5, -10.5, 17.25, -20.75, 30.5, -31.5, 31.5, 45.0, -45.0, 3.0};
    int i, want;

    initial begin
        // ---- power-down: rst_n low, en low ------------------------------------------------------
        #1 rst_n = 1'b0;
        #9;
        watch_x = 1'b1;
        repeat (4) begin
            #(0.37*TCLK);
            check(at_powerdown(), "outputs not at power-down while rst_n is low");
        end
        // rst_n released with en still low: stays in power-down
        rst_n = 1'b1;
        #(5*TCLK);
        check(at_powerdown(), "left power-down with en low");
        rst_n = 1'b0;
        #(TCLK);

        // ---- searches for offsets of both signs and the extremes --------------------------------
        foreach (offsets[i]) begin
            enable_chip(113.0 + 37.0*i);
            wake_and_check(offsets[i], $sformatf("offset %0d", i));
            #(3*TCLK);
            check(d === expected_code(offsets[i]), "code not frozen in RUN");
            disable_chip();
            #1;
            check(at_powerdown(), "outputs not at power-down right after rst_n fell");
            #(4*TCLK);
        end

        // ---- the release against every carrier phase: wake-ups 250 ns apart over a period -------
        for (i = 0; i < 20; i++) begin
            @(posedge car);
            enable_chip(17.0 + 250.0*i);
            wake_and_check(2.5, $sformatf("carrier phase %0d", i));
            disable_chip();
            #(4*TCLK);
        end

        // ---- en dropped mid-search (rst_n held high: the synchroniser path alone) ---------------
        enable_chip(77.0);
        x = 12.5;
        n_lclk = 0;
        wait (n_lclk == 3);
        #(0.3*TCLK);
        en = 1'b0;
        #(3*TCLK + 1);
        check(at_powerdown(), "en low mid-search: not at power-down three cycles later");
        #(4*TCLK);
        check(at_powerdown(), "en low mid-search: left power-down");
        en = 1'b1;
        t_en = $realtime;
        wake_and_check(-6.5, "re-search after en drop");

        // ---- en dropped in RUN with rst_n high, then a new search -------------------------------
        #(TCLK*0.6);
        en = 1'b0;
        #(3*TCLK + 1);
        check(at_powerdown(), "en low in RUN: not at power-down three cycles later");
        #(3.3*TCLK);
        en = 1'b1;
        t_en = $realtime;
        wake_and_check(22.5, "re-search after RUN");

        // ---- clock stopped in RUN: the code holds; rst_n clears it asynchronously ---------------
        want = d;
        clk_on = 1'b0;
        #(10*TCLK);
        check(d === want && run === 1'b1 && rdy === 1'b1 && cal === 1'b0, "RUN lost with the clock stopped");
        disable_chip();
        #1;
        check(at_powerdown(), "rst_n with the clock stopped: not at power-down");
        clk_on = 1'b1;
        #(4*TCLK);

        // ---- rst_n low mid-search: asynchronous power-down --------------------------------------
        enable_chip(200.0);
        x = -3.5;
        n_lclk = 0;
        wait (n_lclk == 2);
        #(0.1*TCLK);   // lclk is high here
        rst_n = 1'b0;
        #1;
        check(at_powerdown(), "rst_n low mid-search: outputs not at power-down at once");
        en = 1'b0;
        #(4*TCLK);
        check(at_powerdown(), "rst_n low: outputs moved");

        check(n_x == 0, $sformatf("%0d unknown output events after reset", n_x));
        $display("%s = %0d", x_figure, n_x);   // the reset test's figure for signoff
        $display("%0d passed, %0d failed", n_pass, n_fail);
        if (n_fail != 0) $fatal(1, "%0d passed, %0d failed", n_pass, n_fail);
        $finish(0);   // prints nothing, so the summary stays the last line
    end

    // a hung sequence is a failure
    initial begin
        #(4000*TCLK);
        $display("FAIL: time-out");
        $display("%0d passed, %0d failed", n_pass, n_fail + 1);
        $fatal(1, "%0d passed, %0d failed", n_pass, n_fail + 1);
    end

endmodule
