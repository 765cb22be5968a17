// Reset test of larmod_logic (R8): every flop, q and tl power up unknown; prints "unknown_outputs = N".
`timescale 1ns/1ps
module larmod_logic_reset_tb;
    localparam int MAX_CYCLES = 20000;      // the bench ends after about 700 cycles
    localparam int NI = 2;                  // A powers up with TEST_RC = 0, B with TEST_RC = 1 until 7.3 cycles in

    logic clk = 1'b0;
    always #5 clk = ~clk;                   // 100 MHz

    logic       test_rc [NI];
    logic       tl      [NI];
    logic [6:0] q       [NI];
    logic [2:0] d       [NI];
    logic [7:0] tcount  [NI];
    logic       chop    [NI];
    logic       blank   [NI];

    larmod_logic dut_a (.clk(clk), .test_rc(test_rc[0]), .tl(tl[0]), .q(q[0]), .d(d[0]), .tcount(tcount[0]),
                        .chop(chop[0]), .blank(blank[0]));
    larmod_logic dut_b (.clk(clk), .test_rc(test_rc[1]), .tl(tl[1]), .q(q[1]), .d(d[1]), .tcount(tcount[1]),
                        .chop(chop[1]), .blank(blank[1]));

    int ncycles = 0;
    always @(posedge clk) begin
        ncycles++;
        if (ncycles >= MAX_CYCLES) $fatal(1, "bench hung: %0d cycles without reaching its end", MAX_CYCLES);
    end

    // tcount, CHOP and BLANK must be known from the third CLK rise after TEST_RC falls, d from the first rise after
    // q is known. Each bit seen X or Z counts once.
    bit         t_must [NI];
    bit         d_must [NI];
    logic [2:0] bad_d  [NI];
    logic [7:0] bad_t  [NI];
    logic [1:0] bad_c  [NI];                // CHOP, BLANK
    int         nchecks = 0;
    int         stim_done = 0;              // instances whose stimulus has ended

    function automatic void look(input int i);
        for (int b = 0; b < 8; b++)
            if (t_must[i] && (tcount[i][b] === 1'bx || tcount[i][b] === 1'bz) && !bad_t[i][b]) begin
                bad_t[i][b] = 1'b1;
                $display("UNKNOWN t %0t: instance %0d tcount[%0d] is %b", $time, i, b, tcount[i][b]);
            end
        if (t_must[i] && $isunknown(chop[i]) && !bad_c[i][0]) begin
            bad_c[i][0] = 1'b1;
            $display("UNKNOWN t %0t: instance %0d chop is %b", $time, i, chop[i]);
        end
        if (t_must[i] && $isunknown(blank[i]) && !bad_c[i][1]) begin
            bad_c[i][1] = 1'b1;
            $display("UNKNOWN t %0t: instance %0d blank is %b", $time, i, blank[i]);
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
            t_must[i] = 1'b0; d_must[i] = 1'b0; bad_d[i] = 3'b0; bad_t[i] = 8'b0; bad_c[i] = 2'b0;
        end
    end
    always @(posedge clk or negedge clk) begin
        #0.1;
        for (int i = 0; i < NI; i++) look(i);
    end
    always @(tcount[0] or d[0] or chop[0] or blank[0]) look(0);
    always @(tcount[1] or d[1] or chop[1] or blank[1]) look(1);

    // q random at every CLK fall once known, the latch preset (tl = 0) while TEST_RC = 0 and reversing every
    // 9.6 cycles while measuring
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
                for (k = 0; k < 18; k++) begin
                    tl[i] = ~tl[i];
                    #96.0;
                end
            end
        join
        $display("instance %0d: measured tcount %0d", i, tcount[i]);
        @(negedge clk) test_rc[i] = 1'b0;
        tl[i] = 1'b0;
        codes(i, 30);
    endtask

    // A: TEST_RC = 0 from power-up, the latch preset, q unknown until the second CLK fall
    initial begin : stim_a
        test_rc[0] = 1'b0; tl[0] = 1'b0; q[0] = 7'bx;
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

    // B: TEST_RC = 1 at power-up and tl unknown until TEST_RC falls 7.3 cycles in, q known from the third CLK fall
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
                #73.0 test_rc[1] = 1'b0; tl[1] = 1'b0;
                repeat (3) @(posedge clk); t_must[1] = 1'b1;
            end
        join
        repeat (10) @(posedge clk);
        convert_then_measure(1, 6.8);
        stim_done++;
    end

    // the end, once both are done and enough checks ran
    initial begin : finish
        int n;
        wait (stim_done == NI);
        n = 0;
        for (int i = 0; i < NI; i++) n += $countones(bad_d[i]) + $countones(bad_t[i]) + $countones(bad_c[i]);
        if (nchecks < 1000) $fatal(1, "only %0d checks ran: the bench did not cover the outputs", nchecks);
        $display("%0d checks of both outputs after they had to be known", nchecks);
        $display("unknown_outputs = %0d", n);
        $finish;
    end
endmodule
