// larmod_logic: output encoder and the test-mode RC sequencer of the Larmod modulator.
//
// The encoder counts the ones of flop R's thermometer code q and registers them at CLK rise (one cycle latency, no
// reset). In test mode the sequencer counts every CLK cycle from the synchronised second reversal of the test latch to
// the 18th (16 half-ramps, quantised once) and shows the count on tcount until TEST_RC falls. After every second
// reversal it toggles CHOP, which swaps SA1 and SA7, inside a one-cycle BLANK of the test latch. A synchronised TEST_RC
// of 0 holds all but the encoder in reset, and 64 cycles without a reversal end a measurement with 255.
`timescale 1ns/1ps
module larmod_logic (
    input  logic       clk,
    input  logic       test_rc,
    input  logic       tl,
    input  logic [6:0] q,
    output logic [2:0] d,
    output logic [7:0] tcount,
    output logic       chop,
    output logic       blank
);
    // encoder and D register
    logic [2:0] ones;
    always_comb begin
        ones = 3'd0;
        for (int k = 0; k < 7; k++) ones = ones + {2'b00, q[k]};
    end
    always_ff @(posedge clk) d <= ones;

    // synchronisers
    logic tr_s1, tr_s2;
    logic tl_s1, tl_s2, tl_s3;
    always_ff @(posedge clk) begin
        tr_s1 <= test_rc;
        tr_s2 <= tr_s1;
        tl_s1 <= tl;
        tl_s2 <= tl_s1;
        tl_s3 <= tl_s2;
    end
    wire reversal = tl_s2 ^ tl_s3;

    // sequencer
    logic [1:0] low;            // 2'b11 after at least 2 cycles at 0
    logic       armed;
    logic [4:0] reversals;      // seen since arming
    logic [5:0] idle;           // cycles since arming or since the last reversal
    logic [7:0] count;
    logic       valid;
    wire        counting = |reversals[4:1];

    always_ff @(posedge clk) begin
        blank <= 1'b0;
        if (!tr_s2) begin
            low       <= {low[0], 1'b1};
            armed     <= 1'b0;
            reversals <= 5'd0;
            idle      <= 6'd0;
            count     <= 8'd0;
            valid     <= 1'b0;
        end else begin
            low <= 2'b00;
            if (low == 2'b11) begin
                armed <= 1'b1;
            end else if (armed) begin
                if (counting && count != 8'd255) count <= count + 8'd1;
                if (reversal) begin
                    idle      <= 6'd0;
                    reversals <= reversals + 5'd1;
                    if (reversals == 5'd17) begin
                        armed <= 1'b0;
                        valid <= 1'b1;
                    end else if (reversals[0]) begin
                        blank <= 1'b1;
                    end
                end else if (idle == 6'd63) begin // 64 cycles without a reversal: out of range
                    armed <= 1'b0;
                    valid <= 1'b1;
                    count <= 8'd255;
                end else begin
                    idle <= idle + 6'd1;
                end
            end
        end
    end

    assign tcount = (tr_s2 && valid) ? count : 8'd0;

    // CHOP toggles at the CLK fall inside each blank, after reversals 2, 4, ..., 16, so the comparators are straight
    // for reversals 1-2, 5-6, 9-10, 13-14 and 17-18 and swapped for the others. A half-ramp lasts
    // |V(i+1) - V(i)| / slope, so over the 16 half-ramps from reversal 2 to 18 the two end reversals weigh one and the
    // inner ones two. The reversals of one kind that are all inner (3, 5, ..., 17) alternate in sign, and those of the
    // other kind weigh +1 -2 +2 -2 +2 -2 +2 -2 +1, so both offsets drop out whichever kind comes first.
    logic chop_state;
    always_ff @(negedge clk) chop_state <= tr_s2 & (chop_state ^ blank);

    // gated so that CHOP is 0 from the first edge of the reset, even at power-up
    assign chop = tr_s2 & chop_state;
endmodule
