// larmod_logic: output encoder and the test-mode RC sequencer of the Larmod modulator.
//
// Encoder: flop R's thermometer code q[6:0] (stable from nT+T/2 to (n+1)T+T/2) is encoded by counting its ones
// (a bubble costs one LSB) and registered at CLK rise: d = popcount(q), latency one cycle. D has no reset (R8).
//
// Test mode: TEST_RC and the analog test latch tl are asynchronous; each passes a two-flop synchroniser. A measurement
// is armed by a synchronised 0->1 of TEST_RC after >= 2 cycles at 0. From the first reversal of tl (any edge of the
// synchronised tl) after arming to the 17th, every CLK cycle is counted (16 half-ramps; R1, R6). The count saturates
// at 255. A watchdog ends the measurement with 255 after 64 cycles without a reversal while armed. tcount shows the
// count once valid and holds it until TEST_RC returns to 0; while the synchronised TEST_RC is 0 the sequencer is held
// in reset and tcount is 0 (gated, so it is 0 even before the first clock edge of the reset). No initial blocks.
`timescale 1ns/1ps
module larmod_logic (
    input  logic       clk,
    input  logic       test_rc,
    input  logic       tl,
    input  logic [6:0] q,
    output logic [2:0] d,
    output logic [7:0] tcount
);
    // ---- encoder and D register (no reset)
    logic [2:0] ones;
    always_comb begin
        ones = 3'd0;
        for (int k = 0; k < 7; k++) ones = ones + {2'b00, q[k]};
    end
    always_ff @(posedge clk) d <= ones;

    // ---- synchronisers (two flops each); tl_s3 keeps the previous synchronised tl for edge detection
    logic tr_s1, tr_s2;
    logic tl_s1, tl_s2, tl_s3;
    always_ff @(posedge clk) begin
        tr_s1 <= test_rc;
        tr_s2 <= tr_s1;
        tl_s1 <= tl;
        tl_s2 <= tl_s1;
        tl_s3 <= tl_s2;
    end
    wire rev = tl_s2 ^ tl_s3;   // a reversal: any edge of the synchronised tl

    // ---- sequencer, held in (synchronous) reset while the synchronised TEST_RC is 0
    logic [1:0] low;            // shifts in ones while TEST_RC is 0: 2'b11 = at least 2 cycles at 0
    logic       armed;          // a measurement runs (armed, not done)
    logic       started;        // the first reversal has been seen: every cycle counts
    logic [4:0] revs;           // reversals seen since arming (1..17)
    logic [5:0] wd;             // cycles since arming or since the last reversal
    logic [7:0] count;
    logic       valid;

    always_ff @(posedge clk) begin
        if (!tr_s2) begin
            low     <= {low[0], 1'b1};
            armed   <= 1'b0;
            started <= 1'b0;
            revs    <= 5'd0;
            wd      <= 6'd0;
            count   <= 8'd0;
            valid   <= 1'b0;
        end else begin
            low <= 2'b00;                       // a later 0->1 needs 2 new cycles at 0
            if (low == 2'b11) begin             // first cycle high after >= 2 cycles low: arm
                armed <= 1'b1;
            end else if (armed) begin
                if (started) count <= (count == 8'd255) ? 8'd255 : count + 8'd1;
                if (rev) begin
                    wd   <= 6'd0;
                    revs <= revs + 5'd1;
                    if (revs == 5'd0) begin     // first reversal: counting starts from this edge
                        started <= 1'b1;
                        count   <= 8'd0;
                    end
                    if (revs == 5'd16) begin    // 17th reversal: 16 half-ramps done
                        armed <= 1'b0;
                        valid <= 1'b1;
                    end
                end else if (wd == 6'd63) begin // 64 cycles without a reversal: out of range
                    armed <= 1'b0;
                    valid <= 1'b1;
                    count <= 8'd255;
                end else begin
                    wd <= wd + 6'd1;
                end
            end
        end
    end

    assign tcount = (tr_s2 && valid) ? count : 8'd0;
endmodule
