// =================================================================================================
// gurmic_ctrl.sv  Wake-up sequencer and six-bit SAR offset trim
// =================================================================================================
// rst_n comes from the always-on glue and stays low until vddl is up, so every flip-flop wakes
// cleared whatever the gated supply did.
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

    localparam logic [5:0] DMID     = 6'd32;  // mid code, the DAC's zero
    localparam logic [4:0] PRE_LAST = 5'd9;   // PRE is cycles 0..9

    logic       en_s1, en_s2;    // en synchroniser
    logic       car_s1, car_s2;  // car synchroniser
    logic       srch;            // SEARCH (cal = 1 and srch = 1); PRE is cal = 1, srch = 0
    logic [4:0] cnt;             // PRE cycle, or {bit pointer, sub-cycle} in SEARCH

    wire [2:0] ptr = cnt[4:2];
    wire [1:0] sub = cnt[1:0];

    // ---- synchronisers --------------------------------------------------------------------------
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

    // ---- sequencer and SAR ----------------------------------------------------------------------
    // PRE holds cal = 1 for 10 cycles; SEARCH takes 3 cycles a bit, MSB first. A bit is kept while
    // the output is still positive, because a larger code lowers it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal  <= 1'b0;
            srch <= 1'b0;
            rdy  <= 1'b0;
            run  <= 1'b0;
            cnt  <= 5'd0;
            d    <= DMID;
        end else if (!en_s2) begin
            // power-down
            cal  <= 1'b0;
            srch <= 1'b0;
            rdy  <= 1'b0;
            run  <= 1'b0;
            cnt  <= 5'd0;
            d    <= DMID;
        end else if (rdy) begin
            // RUN
            // run rises only after car was low at the last two samples, so the first excitation
            // pulse starts with a whole rising edge and lasts at least 2 of its 2.5 us.
            if (!car_s1 && !car_s2)
                run <= 1'b1;
        end else if (!cal) begin
            // leave power-down
            cal <= 1'b1;
            cnt <= 5'd0;
            d   <= DMID;
        end else if (!srch) begin
            // PRE
            if (cnt == PRE_LAST) begin
                srch <= 1'b1;
                cnt  <= {3'd5, 2'd0};   // MSB trial already set by d = 32
            end else begin
                cnt <= cnt + 5'd1;
            end
        end else begin
            // SEARCH
            if (sub == 2'd2) begin
                d[ptr] <= cmp;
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

    // ---- latch clock ----------------------------------------------------------------------------
    // A falling-edge flop: lclk rises 2.5 cycles after the trial step, once the output has settled,
    // and falls a cycle later.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            lclk <= 1'b0;
        else
            lclk <= en_s2 && srch && (sub == 2'd2);
    end

endmodule
