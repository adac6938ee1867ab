// ================================================================================================
// gurmic_model.sv  Real-number model of the Gurmic channel
// ================================================================================================
`timescale 1ns/1ps
`default_nettype none

module gurmic_model #(
    // ---- defaults: the tt corner's block runs (model bench), replaced by +model_params=FILE ----
    parameter real A0       = 445.0,     // amplifier DC gain, (outp - outn) / (inp - inn)
    parameter real F_P1     = 97.4e3,    // amplifier poles (Hz); the fit gives a double pole
    parameter real F_P2     = 78.7e6,
    parameter real F_P3     = 78.7e6,
    parameter real R_F      = 1.002e6,   // feedback resistor, each side (Ohm)
    parameter real C_F      = 0.118e-12, // feedback capacitor, each side (F)
    parameter real C_IN     = 3.30e-12,  // input capacitance, each side: bridge, parasitic, core (F)
    parameter real R_P      = 107.0e3,   // calibration resistor to V_CM, each side (Ohm)
    parameter real LSB      = 0.438e-3,  // trim step at the amplifier input (V)
    parameter real T_BIAS   = 0.38e-6,   // enable to bias settled (s)
    parameter real I_PD     = 4.5e-9,    // supply current (A): power-down, PRE and SEARCH, RUN
    parameter real I_CAL    = 125.4e-6,
    parameter real I_RUN    = 125.3e-6,
    parameter real VDD      = 1.2,
    parameter real DELTA    = 10.0e-15,  // bridge arm change (F)
    parameter real LPF_POLE = 40.0e3,    // filter: third-order Butterworth, 40 kHz, gain 4, until a
    parameter real LPF_F0   = 40.0e3,    // parameter file gives the lpf bench's figures
    parameter real LPF_Q    = 1.0,
    parameter real LPF_GAIN = 4.0,       // differential DC gain (V/V)
    parameter real STEP     = 10.0       // time step (ns)
) (
    input  wire logic       clk,
    input  wire logic       en,
    input  wire logic       car,
    input  real             vos_raw,     // input-referred offset at mid code (V)
    input  real             vos_latch,   // latch input offset (V)
    input  real             delta_scale, // sensor deflection, share of full scale
    input  real             vos_lpf,     // filter offset at its output (V)
    output real             vout,        // V(outp) - V(outn)
    output real             bbp,         // baseband outputs about V_CM
    output real             bbn,
    output real             idd,
    output logic      [5:0] d,
    output logic            cal,
    output logic            lclk,
    output logic            run,
    output logic            rdy,
    output logic            cmp
);

    // ---- parameters in use ----
    real a0 = A0, f_p1 = F_P1, f_p2 = F_P2, f_p3 = F_P3;
    real r_f = R_F, c_f = C_F, c_in = C_IN, r_p = R_P, lsb = LSB;
    real t_bias = T_BIAS, i_pd = I_PD, i_cal = I_CAL, i_run = I_RUN;
    real vdd = VDD, delta = DELTA, step = STEP;
    real lpf_pole = LPF_POLE, lpf_f0 = LPF_F0, lpf_q = LPF_Q, lpf_gain = LPF_GAIN;

    // The file holds one "name value" pair a line, in SI units; an unknown name stops the run.
    // Names are compared in an if chain because Icarus mismatches a case statement on strings.
    task automatic read_params(input string path);
        int    fd, count;
        string name;
        real   value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "gurmic_model: cannot open %s", path);
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %f\n", name, value);
            if (count == 2) begin
                if (name == "a0")     a0     = value;
                else if (name == "f_p1")   f_p1   = value;
                else if (name == "f_p2")   f_p2   = value;
                else if (name == "f_p3")   f_p3   = value;
                else if (name == "r_f")    r_f    = value;
                else if (name == "c_f")    c_f    = value;
                else if (name == "c_in")   c_in   = value;
                else if (name == "r_p")    r_p    = value;
                else if (name == "lsb")    lsb    = value;
                else if (name == "t_bias") t_bias = value;
                else if (name == "i_pd")   i_pd   = value;
                else if (name == "i_cal")  i_cal  = value;
                else if (name == "i_run")  i_run  = value;
                else if (name == "vdd")    vdd    = value;
                else if (name == "delta")  delta  = value;
                else if (name == "step")   step   = value;
                else if (name == "lpf_pole") lpf_pole = value;
                else if (name == "lpf_f0")   lpf_f0   = value;
                else if (name == "lpf_q")    lpf_q    = value;
                else if (name == "lpf_gain") lpf_gain = value;
                else $fatal(1, "gurmic_model: unknown parameter %s in %s", name, path);
            end else if (count != -1) begin
                $fatal(1, "gurmic_model: unreadable line in %s", path);
            end
        end
        $fclose(fd);
        if (!(lpf_pole > 0.0 && lpf_f0 > 0.0 && lpf_q > 0.0 && lpf_gain != 0.0))
            $fatal(1, "gurmic_model: filter pole %g Hz, f0 %g Hz, q %g, gain %g in %s", lpf_pole, lpf_f0,
                   lpf_q, lpf_gain, path);
    endtask

    // ============================================================================================
    // Small-signal transimpedance
    // ============================================================================================
    // Half circuit: Z = 2 A / (Y_in + (1 + A) Y_F), with A(s) = a0 / ((1 + s/w1)(1 + s/w2)(1 + s/w3)),
    // Y_F = 1/R_F + s C_F and Y_in = s C_in (+ 1/R_p while cal = 1).

    function automatic real z_mag(input real f, input bit with_rp);
        real w, ar, ai, dr, di, tr, ti, pr, pi_, yfr, yfi, yir, yii, nr, ni, denr, deni, mag2;
        w = 2.0 * 3.14159265358979 * f;
        // A(jw): a0 over the product of the three pole factors
        dr = 1.0; di = 0.0;
        pr = 1.0; pi_ = w / (2.0 * 3.14159265358979 * f_p1);
        tr = dr * pr - di * pi_; ti = dr * pi_ + di * pr; dr = tr; di = ti;
        pr = 1.0; pi_ = w / (2.0 * 3.14159265358979 * f_p2);
        tr = dr * pr - di * pi_; ti = dr * pi_ + di * pr; dr = tr; di = ti;
        pr = 1.0; pi_ = w / (2.0 * 3.14159265358979 * f_p3);
        tr = dr * pr - di * pi_; ti = dr * pi_ + di * pr; dr = tr; di = ti;
        mag2 = dr * dr + di * di;
        ar = a0 * dr / mag2;
        ai = -a0 * di / mag2;
        // admittances
        yfr = 1.0 / r_f;                  yfi = w * c_f;
        yir = with_rp ? 1.0 / r_p : 0.0;  yii = w * c_in;
        // numerator 2A, denominator Y_in + (1 + A) Y_F
        nr = 2.0 * ar; ni = 2.0 * ai;
        denr = yir + (1.0 + ar) * yfr - ai * yfi;
        deni = yii + (1.0 + ar) * yfi + ai * yfr;
        z_mag = $sqrt((nr * nr + ni * ni) / (denr * denr + deni * deni));
    endfunction

    // -3 dB frequency against the 10 kHz value, on a sweep of 50 points a decade from 1 kHz to
    // 100 MHz: the last falling crossing, interpolated linearly in frequency
    function automatic real bandwidth();
        real z_ref, f_last, zn_last, f, zn;
        int  k;
        z_ref = z_mag(10.0e3, 1'b0);
        bandwidth = 0.0;
        f_last = 1.0e3;
        zn_last = z_mag(f_last, 1'b0) / z_ref;
        for (k = 1; k <= 250; k++) begin
            f = 1.0e3 * 10.0 ** (k / 50.0);
            zn = z_mag(f, 1'b0) / z_ref;
            if (zn_last >= 0.70711 && zn < 0.70711)
                bandwidth = f_last + (f - f_last) * (zn_last - 0.70711) / (zn_last - zn);
            f_last = f;
            zn_last = zn;
        end
    endfunction

    // ============================================================================================
    // Trim DAC
    // ============================================================================================
    // Bit i holds 2^i units; a unit's current error is drawn once a wake-up (draw_dac). The code
    // steers d_i = 1 bits to l1p and the rest to l1n, so a larger code lowers the output, and the
    // offset at code 32 is vos_raw by definition.
    real weight [0:5];
    initial for (int i = 0; i < 6; i++) weight[i] = 2.0 ** i;

    task automatic draw_dac(input real sigma_unit, inout integer seed);
        for (int i = 0; i < 6; i++)
            weight[i] = 2.0 ** i + $sqrt(2.0 ** i) * sigma_unit * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endtask

    function automatic real dac_level(input logic [5:0] code);
        dac_level = 0.0;
        for (int i = 0; i < 6; i++)
            dac_level += (code[i] ? 0.5 : -0.5) * weight[i];
    endfunction

    function automatic real vos_at(input logic [5:0] code);
        vos_at = vos_raw - lsb * (dac_level(code) - dac_level(6'd32));
    endfunction

    // ============================================================================================
    // Loop in time
    // ============================================================================================
    // States {y1, y2, vo, vi}: the amplifier's three poles in cascade, then the differential
    // input node, which R_F and C_F tie to vo and R_p (cal = 1) to V_CM:
    //   y1' = w1 (a0 (vi + vos) - y1)     y2' = w2 (y1 - y2)     vo' = w3 (y2 - vo)
    //   (C_in + C_F) vi' = -(1/R_F + cal/R_p) vi - vo/R_F - C_F vo'
    // Trapezoidal discretisation, once for each state of cal: x(n+1) = PHI x(n) + GAM vos.
    real phi [0:1][0:3][0:3];
    real gam [0:1][0:3];

    task automatic discretise();
        real m [0:3][0:3], b [0:3], left [0:3][0:3], right [0:3][0:3], work [0:3][0:8];
        real w1, w2, w3, ct, h, pivot, factor;
        int  s, i, j, k;
        w1 = 2.0 * 3.14159265358979 * f_p1;
        w2 = 2.0 * 3.14159265358979 * f_p2;
        w3 = 2.0 * 3.14159265358979 * f_p3;
        ct = c_in + c_f;
        h = step * 1.0e-9;
        for (s = 0; s < 2; s++) begin
            for (i = 0; i < 4; i++) for (j = 0; j < 4; j++) m[i][j] = 0.0;
            m[0][0] = -w1;  m[0][3] = w1 * a0;
            m[1][0] = w2;   m[1][1] = -w2;
            m[2][1] = w3;   m[2][2] = -w3;
            m[3][1] = -c_f * w3 / ct;
            m[3][2] = (c_f * w3 - 1.0 / r_f) / ct;
            m[3][3] = -(1.0 / r_f + (s == 1 ? 1.0 / r_p : 0.0)) / ct;
            b[0] = w1 * a0; b[1] = 0.0; b[2] = 0.0; b[3] = 0.0;
            // (I - hM/2) PHI = (I + hM/2), (I - hM/2) GAM = h b, by Gauss-Jordan elimination
            for (i = 0; i < 4; i++) begin
                for (j = 0; j < 4; j++) begin
                    left[i][j]  = (i == j ? 1.0 : 0.0) - 0.5 * h * m[i][j];
                    right[i][j] = (i == j ? 1.0 : 0.0) + 0.5 * h * m[i][j];
                    work[i][j] = left[i][j];
                    work[i][4 + j] = right[i][j];
                end
                work[i][8] = h * b[i];
            end
            for (k = 0; k < 4; k++) begin
                pivot = work[k][k];
                for (j = 0; j < 9; j++) work[k][j] = work[k][j] / pivot;
                for (i = 0; i < 4; i++) if (i != k) begin
                    factor = work[i][k];
                    for (j = 0; j < 9; j++) work[i][j] = work[i][j] - factor * work[k][j];
                end
            end
            for (i = 0; i < 4; i++) begin
                for (j = 0; j < 4; j++) phi[s][i][j] = work[i][4 + j];
                gam[s][i] = work[i][8];
            end
        end
    endtask

    // ---- set-up ----
    string params_path;
    initial begin
        if ($value$plusargs("model_params=%s", params_path)) read_params(params_path);
        discretise();
    end

    // ============================================================================================
    // Channel
    // ============================================================================================
    // rst_n is en in the chip, with the logic supply taken as up at once. Icarus clears a flip-flop
    // only on an edge of its reset, so rst_n starts high and follows en from the first picosecond:
    // that first fall stands for power-up with rst_n low.
    logic rst_n = 1'b1;
    initial #0.001 rst_n = en;
    always @(en) rst_n = en;

    gurmic_ctrl ctrl (.clk(clk), .en(en), .car(car), .cmp(cmp), .rst_n(rst_n),
                      .d(d), .cal(cal), .lclk(lclk), .run(run), .rdy(rdy));

    // bias start-up as a delay from en
    realtime t_en;
    logic    biased = 1'b0;
    always @(posedge en) begin
        t_en = $realtime;
        biased = 1'b0;
    end
    always @(negedge en) biased = 1'b0;

    // StrongARM: decides on lclk's rising edge, holds through reset
    initial cmp = 1'b0;
    always @(posedge lclk) cmp <= (vout - vos_latch) > 0.0;

    // Bridge drivers: excp = run & car. Each edge moves 2 delta VDD into inp and out of inn, a step of
    // the differential input; the 2 kOhm electrodes' 4 ns is far inside one time step.
    wire excp = run & car;
    real kick = 0.0;
    always @(posedge excp) kick += 4.0 * delta * delta_scale * vdd / (c_in + c_f);
    always @(negedge excp) kick -= 4.0 * delta * delta_scale * vdd / (c_in + c_f);

    // the matrices of the present state of cal, as scalars for speed
    real p00, p01, p02, p03, p10, p11, p12, p13, p20, p21, p22, p23, p30, p31, p32, p33;
    real g0, g1, g2, g3;
    task automatic select(input int s);
        p00 = phi[s][0][0]; p01 = phi[s][0][1]; p02 = phi[s][0][2]; p03 = phi[s][0][3];
        p10 = phi[s][1][0]; p11 = phi[s][1][1]; p12 = phi[s][1][2]; p13 = phi[s][1][3];
        p20 = phi[s][2][0]; p21 = phi[s][2][1]; p22 = phi[s][2][2]; p23 = phi[s][2][3];
        p30 = phi[s][3][0]; p31 = phi[s][3][1]; p32 = phi[s][3][2]; p33 = phi[s][3][3];
        g0 = gam[s][0]; g1 = gam[s][1]; g2 = gam[s][2]; g3 = gam[s][3];
    endtask
    initial #0 select(0);
    always @(cal) select(cal ? 1 : 0);

    real vos_now = 0.0;
    always @(d or vos_raw) vos_now = vos_at(d);

    real y1 = 0.0, y2 = 0.0, vo = 0.0, vi = 0.0, y1_next, y2_next, vo_next;
    always #(step) begin
        if (en && !biased && $realtime - t_en >= t_bias * 1.0e9) biased = 1'b1;
        if (!biased) begin
            y1 = 0.0; y2 = 0.0; vo = 0.0; vi = 0.0;
            kick = 0.0;
        end else begin
            vi += kick;
            kick = 0.0;
            y1_next = p00 * y1 + p01 * y2 + p02 * vo + p03 * vi + g0 * vos_now;
            y2_next = p10 * y1 + p11 * y2 + p12 * vo + p13 * vi + g1 * vos_now;
            vo_next = p20 * y1 + p21 * y2 + p22 * vo + p23 * vi + g2 * vos_now;
            vi      = p30 * y1 + p31 * y2 + p32 * vo + p33 * vi + g3 * vos_now;
            y1 = y1_next;
            y2 = y2_next;
            vo = vo_next;
        end
        vout = vo;
        baseband();
    end

    // ============================================================================================
    // Demodulator and low-pass filter
    // ============================================================================================
    // The demodulator passes vout straight while dem = run . car = 1 and crossed while dem = 0.
    // The filter is a real pole, then a biquad, then its own offset at the output:
    //   vd   = (dem ? +1 : -1) vout
    //   x_p' = w_p (G vd - x_p)                        w_p = 2 pi lpf_pole, G = lpf_gain
    //   x_b' = w_0 v_b                                 w_0 = 2 pi lpf_f0
    //   v_b' = w_0 (x_p - x_b - v_b / q)
    //   bbp - bbn = x_b + vos_lpf
    // The states rest at zero while run = 0. The pole is stepped exactly for an input held over
    // the step and the biquad by semi-implicit Euler, since w_0 h is only 2.5e-3 at 40 kHz.
    wire dem = run & car;
    real x_p = 0.0, x_b = 0.0, v_b = 0.0, vd, bb = 0.0;

    // slowest time constant of the filter (s), which sets how long a level must be held
    function automatic real lpf_tau();
        real w_p, w_0, tau_b;
        w_p = 2.0 * 3.14159265358979 * lpf_pole;
        w_0 = 2.0 * 3.14159265358979 * lpf_f0;
        if (lpf_q > 0.5) tau_b = 2.0 * lpf_q / w_0;
        else tau_b = 1.0 / (w_0 * (0.5 / lpf_q - $sqrt(0.25 / (lpf_q * lpf_q) - 1.0)));
        lpf_tau = (1.0 / w_p > tau_b) ? 1.0 / w_p : tau_b;
    endfunction

    real lpf_alpha, lpf_w0h;
    initial #0 begin
        lpf_alpha = 1.0 - $exp(-2.0 * 3.14159265358979 * lpf_pole * step * 1.0e-9);
        lpf_w0h = 2.0 * 3.14159265358979 * lpf_f0 * step * 1.0e-9;
    end

    task automatic baseband();
        if (!run) begin
            x_p = 0.0; x_b = 0.0; v_b = 0.0;
        end else begin
            vd = dem ? vout : -vout;
            x_p += lpf_alpha * (lpf_gain * vd - x_p);
            v_b += lpf_w0h * (x_p - x_b - v_b / lpf_q);
            x_b += lpf_w0h * v_b;
        end
        bb = biased ? x_b + vos_lpf : 0.0;
        bbp = 0.5 * bb;
        bbn = -0.5 * bb;
    endtask

    // supply current by state
    always @(en or cal) idd = !en ? i_pd : cal ? i_cal : i_run;
    initial #0.001 idd = !en ? i_pd : cal ? i_cal : i_run;

endmodule

`default_nettype wire
