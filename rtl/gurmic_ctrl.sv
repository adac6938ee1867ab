// gurmic_ctrl: wake-up sequencer and six-step SAR offset trim of the Gurmic front end.
//
// Clocked by the 2 MHz clk, on the gated supply vddl. rst_n (made outside, low while en = 0 and
// until vddl is up) clears every flip-flop asynchronously, so the logic always wakes in power-down.
//
//   power-down   d = 32, cal = 0, lclk = 0, run = 0, rdy = 0
//   sync         en through two flip-flops; the sequencer leaves power-down at the first edge
//                that sees the synchronised en high (cal rises at the third rising edge after en)
//   PRE          10 cycles: cal = 1, d = 32 (the MSB trial is already set)
//   SEARCH       6 bits, MSB first, 3 cycles a bit (18 cycles):
//                  edge  0    trial bit set
//                  edge +2.5  lclk rises (a falling-edge flop): the latch decides on the settled output
//                  edge +3    bit kept if cmp = 1 (output still positive; a larger code lowers it),
//                             cleared if cmp = 0; next trial bit set
//                  edge +3.5  lclk falls (the latch resets; its q holds through reset)
//   RUN          cal = 0, code frozen, rdy = 1; run = 1 from the first edge after rdy at which car
//                was low at both of the last two samples (the run flip-flop is the second stage of
//                that synchroniser). So run rises in the carrier's low phase, or, if car rose within
//                the last cycle, at most one cycle (0.5 us) into its high phase: the first excitation
//                pulse then still starts with a whole rising edge and lasts at least 2 us of 2.5.
//                The clock may stop in RUN.
//   en low at any time: back to power-down at the third rising edge after it (two synchroniser
//                edges, then the sequencer); rst_n, low with en in the chip, clears it at once.
//
// Flip-flops: 20 (en 2, car 2, cal srch rdy run 4, d 6, cnt 5, lclk 1).
`timescale 1ns/1ps
module gurmic_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       car,
    input  logic       cmp,
    input  logic       rst_n,
    output logic [5:0] d,
    output logic       cal,
    output logic       lclk,
    output logic       run,
    output logic       rdy
);

    localparam logic [5:0] DMID     = 6'd32;  // mid code: the DAC's zero
    localparam logic [4:0] PRE_LAST = 5'd9;   // PRE is cycles 0..9

    logic       en_s1, en_s2;    // en synchroniser
    logic       car_s1, car_s2;  // car synchroniser
    logic       srch;            // SEARCH (cal = 1 and srch = 1); PRE is cal = 1, srch = 0
    logic [4:0] cnt;             // PRE: cycle count; SEARCH: {bit pointer[2:0], sub-cycle[1:0]}

    wire [2:0] ptr = cnt[4:2];
    wire [1:0] sub = cnt[1:0];

    // ---- synchronisers ----
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_s1  <= 1'b0;
            en_s2  <= 1'b0;
            car_s1 <= 1'b0;
            car_s2 <= 1'b0;
        end else begin
            en_s1  <= en;
            en_s2  <= en_s1;
            car_s1 <= car;
            car_s2 <= car_s1;
        end
    end

    // ---- sequencer and successive-approximation register ----
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal  <= 1'b0;
            srch <= 1'b0;
            rdy  <= 1'b0;
            run  <= 1'b0;
            cnt  <= 5'd0;
            d    <= DMID;
        end else if (!en_s2) begin
            // power-down, or en dropped at any moment
            cal  <= 1'b0;
            srch <= 1'b0;
            rdy  <= 1'b0;
            run  <= 1'b0;
            cnt  <= 5'd0;
            d    <= DMID;
        end else if (rdy) begin
            // RUN: code frozen; release the carrier in its low phase
            if (!car_s1 && !car_s2)
                run <= 1'b1;
        end else if (!cal) begin
            // leave power-down: PRE, cycle 0
            cal <= 1'b1;
            cnt <= 5'd0;
            d   <= DMID;
        end else if (!srch) begin
            // PRE
            if (cnt == PRE_LAST) begin
                srch <= 1'b1;
                cnt  <= {3'd5, 2'd0};   // MSB first; its trial bit is already set (d = 32)
            end else begin
                cnt <= cnt + 5'd1;
            end
        end else begin
            // SEARCH
            if (sub == 2'd2) begin
                d[ptr] <= cmp;          // keep the trial bit while the output is still positive
                if (ptr == 3'd0) begin
                    cal  <= 1'b0;
                    srch <= 1'b0;
                    rdy  <= 1'b1;
                    cnt  <= 5'd0;
                end else begin
                    d[ptr - 3'd1] <= 1'b1;  // next trial bit
                    cnt <= {ptr - 3'd1, 2'd0};
                end
            end else begin
                cnt <= cnt + 5'd1;
            end
        end
    end

    // ---- latch clock: rises half a cycle into a bit's third cycle, falls one cycle later ----
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            lclk <= 1'b0;
        else
            lclk <= en_s2 && srch && (sub == 2'd2);
    end

endmodule
