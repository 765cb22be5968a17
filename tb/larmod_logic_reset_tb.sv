// Reset test of larmod_logic (finding R8). Every flop powers up unknown: nothing here or in the RTL has an initial
// value (Icarus starts regs at X), and q (flop R) and tl (the test latch) power up X too. Instance A powers up with
// TEST_RC = 0, held low (the datasheet's rule); instance B powers up with TEST_RC = 1 and the latch not preset, then
// TEST_RC falls. Both then convert, measure once (9.6-cycle half-ramps), and convert again.
// Must be known: tcount from the first CLK rise after the synchronised TEST_RC is 0 (the third rise after TEST_RC
// falls) on; d from the first CLK rise after q is known on. Checked 0.1 ns after every CLK edge and at every change.
// Prints "unknown_outputs = N": output bits seen X or Z where they must be known, each bit of each instance once.
// Past MAX_CYCLES it stops with $fatal and prints no count. Run: iverilog -g2012 rtl/larmod_logic.sv this file; vvp -n
`timescale 1ns/1ps
module larmod_logic_reset_tb;
    localparam int MAX_CYCLES = 20000;      // the bench ends after about 700 cycles; past this it is hung
    localparam int NI = 2;                  // instances: 0 = A (TEST_RC = 0 at power-up), 1 = B (TEST_RC = 1)

    logic clk = 1'b0;
    always #5 clk = ~clk;                   // 100 MHz

    logic       test_rc [NI];
    logic       tl      [NI];
    logic [6:0] q       [NI];
    logic [2:0] d       [NI];
    logic [7:0] tcount  [NI];

    larmod_logic dut_a (.clk(clk), .test_rc(test_rc[0]), .tl(tl[0]), .q(q[0]), .d(d[0]), .tcount(tcount[0]));
    larmod_logic dut_b (.clk(clk), .test_rc(test_rc[1]), .tl(tl[1]), .q(q[1]), .d(d[1]), .tcount(tcount[1]));

    int ncycles = 0;
    always @(posedge clk) begin
        ncycles++;
        if (ncycles >= MAX_CYCLES) $fatal(1, "bench hung: %0d cycles without reaching its end", MAX_CYCLES);
    end

    // ---- when each output must be known (set by the stimulus below, from its own edge counts)
    bit         t_must [NI];                // tcount must be known
    bit         d_must [NI];                // d must be known
    logic [2:0] bad_d  [NI];                // bits seen X/Z while they had to be known
    logic [7:0] bad_t  [NI];
    int         nchecks = 0;
    int         stim_done = 0;              // instances whose stimulus has ended

    function automatic void look(input int i);
        for (int b = 0; b < 8; b++)
            if (t_must[i] && (tcount[i][b] === 1'bx || tcount[i][b] === 1'bz) && !bad_t[i][b]) begin
                bad_t[i][b] = 1'b1;
                $display("UNKNOWN t %0t: instance %0d tcount[%0d] is %b", $time, i, b, tcount[i][b]);
            end
        for (int b = 0; b < 3; b++)
            if (d_must[i] && (d[i][b] === 1'bx || d[i][b] === 1'bz) && !bad_d[i][b]) begin
                bad_d[i][b] = 1'b1;
                $display("UNKNOWN t %0t: instance %0d d[%0d] is %b", $time, i, b, d[i][b]);
            end
        if (t_must[i] && d_must[i]) nchecks++;
    endfunction

    initial begin
        for (int i = 0; i < NI; i++) begin
            t_must[i] = 1'b0; d_must[i] = 1'b0; bad_d[i] = 3'b0; bad_t[i] = 8'b0;
        end
    end
    always @(posedge clk or negedge clk) begin
        #0.1;
        for (int i = 0; i < NI; i++) look(i);
    end
    always @(tcount[0] or d[0]) look(0);
    always @(tcount[1] or d[1]) look(1);

    // ---- stimulus of one instance: q (flop R) random thermometer codes at every CLK fall once known; the latch
    //      preset up (tl = 1) while TEST_RC = 0, and toggling every 9.6 cycles while measuring
    int seed = 8;
    task automatic codes(input int i, input int n);
        repeat (n) @(negedge clk) q[i] = 7'((1 << ($unsigned($random(seed)) % 8)) - 1);
    endtask

    task automatic convert_then_measure(input int i, input real phase);
        int k;
        codes(i, 20);                       // normal mode, TEST_RC low
        #(phase) test_rc[i] = 1'b1;         // a measurement
        fork
            codes(i, 200);
            begin
                #(37.3);
                for (k = 0; k < 17; k++) begin
                    tl[i] = ~tl[i];
                    #96.0;
                end
            end
        join
        $display("instance %0d: measured tcount %0d", i, tcount[i]);
        @(negedge clk) test_rc[i] = 1'b0;
        tl[i] = 1'b1;                       // preset while TEST_RC = 0
        codes(i, 30);
    endtask

    // A: TEST_RC = 0 from power-up, the latch preset; q unknown until the second CLK fall
    initial begin : stim_a
        test_rc[0] = 1'b0; tl[0] = 1'b1; q[0] = 7'bx;
        fork
            begin repeat (3) @(posedge clk); t_must[0] = 1'b1; end
            begin
                repeat (2) @(negedge clk);
                q[0] = 7'b0000111;
                @(posedge clk); d_must[0] = 1'b1;
            end
        join
        repeat (10) @(posedge clk);
        convert_then_measure(0, 3.3);
        stim_done++;
    end

    // B: TEST_RC = 1 at power-up and the latch not preset (tl unknown); q known from the third CLK fall;
    //    TEST_RC falls 7.3 cycles in (the latch is preset then), then the same as A
    initial begin : stim_b
        test_rc[1] = 1'b1; tl[1] = 1'bx; q[1] = 7'bx;
        fork
            begin
                repeat (3) @(negedge clk);
                q[1] = 7'b0011111;
                @(posedge clk); d_must[1] = 1'b1;
                codes(1, 4);
            end
            begin
                #73.0 test_rc[1] = 1'b0; tl[1] = 1'b1;
                repeat (3) @(posedge clk); t_must[1] = 1'b1;
            end
        join
        repeat (10) @(posedge clk);
        convert_then_measure(1, 6.8);
        stim_done++;
    end

    // ---- the end: both instances done; count the bits and make sure the checks ran
    initial begin : finish
        int n;
        wait (stim_done == NI);
        n = 0;
        for (int i = 0; i < NI; i++) n += $countones(bad_d[i]) + $countones(bad_t[i]);
        if (nchecks < 1000) $fatal(1, "only %0d checks ran: the bench did not cover the outputs", nchecks);
        $display("%0d checks of both outputs after they had to be known", nchecks);
        $display("unknown_outputs = %0d", n);
        $finish;
    end
endmodule
