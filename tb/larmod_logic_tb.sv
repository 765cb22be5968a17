// Self-checking Icarus bench of larmod_logic: encoder, latency, the RC count (two slopes and a fine sweep of the
// half-ramp from 9.0 to 11.0 cycles), entry mid-window, after an overload, TEST_RC rising mid-conversion, an abort,
// the watchdog (to the cycle), saturation, a short TEST_RC glitch and power-up. Prints "failures = N" once, at the end;
// past MAX_CYCLES clock cycles it stops with $fatal and prints no count (benches/logic.sh then fails the run).
// Run: iverilog -g2012 -o build/logic/tb.vvp rtl/larmod_logic.sv tb/larmod_logic_tb.sv && vvp -n build/logic/tb.vvp
`timescale 1ns/1ps
module larmod_logic_tb;
    localparam int MAX_CYCLES = 400000;     // 35k cycles; 300k if no measurement ever ends (1500 each); past this, hung

    logic clk = 1'b0;
    logic test_rc, tl;
    logic [6:0] q;
    logic [2:0] d;
    logic [7:0] tcount;
    int failures = 0;

    larmod_logic dut (.clk(clk), .test_rc(test_rc), .tl(tl), .q(q), .d(d), .tcount(tcount));

    always #5 clk = ~clk;   // 100 MHz

    // ---- the bench's end by cycle count, not wall clock: a hung bench prints no count
    int ncycles = 0;
    always @(posedge clk) begin
        ncycles++;
        if (ncycles >= MAX_CYCLES) $fatal(1, "bench hung: %0d cycles without reaching its end", MAX_CYCLES);
    end

    // ---- d monitor: after every rise, d must equal the ones of q as sampled at that rise (one-cycle latency, no reset)
    logic [2:0] exp_d;
    logic       d_known = 1'b0;
    always @(posedge clk) begin
        exp_d = 3'd0;
        for (int k = 0; k < 7; k++) exp_d = exp_d + {2'b00, q[k]};
        #0.1;
        if (d_known && d !== exp_d) begin
            failures++;
            $display("FAIL t %0t: d %b, expected %0d (q %b)", $time, d, exp_d, q);
        end
        d_known = 1'b1;
    end

    // ---- test latch model: tl toggles `first` ns after the start, then every `half` ns, `limit` times in all,
    //      asynchronous to clk. Each start has its own process; a stop or a new start ends the one before (gen).
    int  gen = 0;
    int  nrev = 0;             // reversals made by the running process
    task automatic ramp_proc(input int my, input real first, input real half, input int limit);
        #(first);
        while (gen == my && limit > 0) begin
            tl = ~tl;
            nrev++;
            limit--;
            #(half);
        end
    endtask
    task automatic start_ramps(input real first, input real half, input int limit);
        int g;
        gen++;
        g = gen;
        nrev = 0;
        fork
            ramp_proc(g, first, half, limit);
        join_none
    endtask
    task automatic stop_ramps;
        gen++;
    endtask

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL t %0t: %s (tcount %0d)", $time, what, tcount);
        end
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    // wait until tcount is nonzero or the limit (the longest measurement, 63-cycle half-ramps, ends in ~1080); returns
    // the cycles waited
    task automatic wait_count(input int limit, output int waited);
        waited = 0;
        while (tcount === 8'd0 && waited < limit) begin
            @(posedge clk); #0.2;
            waited++;
        end
    endtask

    // one measurement: TEST_RC low 6 cycles with the latch at tl0 (preset "up" = 1; 0 = the far side, after an
    // overload), TEST_RC high `phase` ns after a CLK rise, the first reversal `first` ns after that, then one every
    // `half` ns, `limit` reversals in all. Returns the count shown on tcount.
    task automatic measure(input real half, input real first, input real phase, input int limit, input logic tl0,
                           input string name, output int got);
        int waited;
        stop_ramps();
        test_rc = 1'b0; tl = tl0;
        cycles(6);
        #(phase);
        test_rc = 1'b1;
        start_ramps(first, half, limit);
        cycles(3); #0.2;
        check(tcount === 8'd0, {name, ": tcount not 0 while measuring"});
        wait_count(1500, waited);
        got = tcount;
    endtask

    // a measurement whose count must lie in lo..hi, and must then hold for 80 cycles
    task automatic measure_in(input real half, input real first, input real phase, input int limit, input logic tl0,
                              input int lo, input int hi, input string name);
        int got;
        measure(half, first, phase, limit, tl0, name, got);
        check(got >= lo && got <= hi, $sformatf("%s: tcount %0d outside %0d..%0d", name, got, lo, hi));
        $display("%s: tcount %0d (expected %0d..%0d)", name, got, lo, hi);
        cycles(80); #0.2;
        check(tcount === 8'(got), {name, ": tcount did not hold"});
        stop_ramps();
    endtask

    // fine RC sweep at one phase: half-ramps 9.00..11.00 cycles in steps of 0.05. The first reversal comes `offs` ns
    // after a CLK rise (not a multiple of 0.5 ns, so no reversal ever meets an edge; with `rnd` a new random phase
    // each point). Each count must lie within one of 16 x half; at a fixed phase the count must never fall as the
    // ramp lengthens; with random phases it may fall by one count (quantisation), not more.
    int seed = 20261220;
    task automatic sweep(input real offs, input bit rnd, input string name);
        int got, prev, first, offs_ps;
        real half, err, worst;
        prev = -1; worst = 0.0;
        for (int i = 0; i <= 40; i++) begin
            half = 9.0 + 0.05 * i;
            if (rnd) begin
                offs_ps = 370 + $unsigned($random(seed)) % 9000;
                if ((offs_ps + 37300) % 500 == 0) offs_ps++;     // keep every reversal off the CLK edges
                offs = offs_ps / 1000.0;
            end
            measure(10.0 * half, 37.3, offs, 1000, 1'b1, $sformatf("%s %0.2f", name, half), got);
            err = got - 16.0 * half;
            check(err >= -1.0 && err <= 1.0,
                  $sformatf("%s: half-ramp %0.2f cycles gave %0d, not within one of %0.1f", name, half, got, 16.0 * half));
            if (!rnd) check(got >= prev, $sformatf("%s: count fell from %0d to %0d at %0.2f cycles", name, prev, got, half));
            else      check(got >= prev - 1, $sformatf("%s: count fell from %0d to %0d at %0.2f cycles", name, prev, got, half));
            if (err > worst) worst = err;
            if (-err > worst) worst = -err;
            if (i == 0) first = got;
            prev = got;
        end
        stop_ramps();
        $display("%s: 41 half-ramps of 9.00..11.00 cycles, counts %0d..%0d, worst error %0.2f count",
                 name, first, prev, worst);
    endtask

    initial begin
        int waited, got;
        // ---- power-up with TEST_RC = 1: tcount may be unknown until TEST_RC has been low for 2 synchronised cycles
        test_rc = 1'b1; tl = 1'b1; q = 7'b0;
        cycles(5);
        #2 test_rc = 1'b0;
        cycles(2); #0.2;                       // the synchroniser's second flop now holds 0
        check(tcount === 8'd0, "power-up: tcount not 0 once the synchronised TEST_RC is 0");
        cycles(2); #0.2;
        check(tcount === 8'd0, "power-up: tcount not 0 after 2 cycles at 0");

        // ---- encoder: all 8 thermometer codes and one bubble, q changed at CLK fall (flop R)
        for (int k = 0; k <= 7; k++) begin
            @(negedge clk) q = 7'((1 << k) - 1);
            @(posedge clk) #0.1;                // the monitor checks d = k here
            check(d === 3'(k), $sformatf("encoder: code %0d gave %0d", k, d));
        end
        @(negedge clk) q = 7'b0001011;          // bubble: 3 ones -> 3 (one LSB from 4 or 2)
        @(posedge clk) #0.1;
        check(d === 3'd3, "encoder: bubble 0001011 not 3");
        // latency: q changes at the fall; d must not move before the next rise
        @(negedge clk) q = 7'b1111111;
        #1 check(d === 3'd3, "latency: d moved before the CLK rise");
        @(posedge clk) #0.1;
        check(d === 3'd7, "latency: d not 7 one rise after q");

        // ---- two slopes: 9.6 cycles -> 153.6, 12.3 cycles -> 196.8, within one count
        measure_in(96.0, 37.3, 3.3, 1000, 1'b1, 153, 154, "ramp 9.6");
        measure_in(123.0, 81.7, 7.9, 1000, 1'b1, 196, 197, "ramp 12.3");

        // ---- fine RC sweep (second plan review): three fixed phases and one random phase a point
        sweep(0.6, 1'b0, "sweep phase 0.06");
        sweep(3.7, 1'b0, "sweep phase 0.37");
        sweep(7.3, 1'b0, "sweep phase 0.73");
        sweep(0.0, 1'b1, "sweep random phase");

        // ---- entry mid-window (R6): latch preset up, x1 inside the window when TEST_RC rises, so the first
        //      reversal ends a partial half-ramp (about 0.1, 0.5, 0.9 of one after arming); 16 full ones follow it
        measure_in(96.0, 30.0 + 9.6, 2.3, 1000, 1'b1, 153, 154, "entry mid-window 0.1");
        measure_in(96.0, 30.0 + 48.0, 4.9, 1000, 1'b1, 153, 154, "entry mid-window 0.5");
        measure_in(96.0, 30.0 + 86.4, 8.1, 1000, 1'b1, 153, 154, "entry mid-window 0.9");

        // ---- entry mid-ramp with the latch running: tl already toggling every 9.6 cycles when TEST_RC rises
        stop_ramps();
        test_rc = 1'b0; tl = 1'b1; cycles(6);
        start_ramps(0.0, 96.0, 1000);
        #(96.0 * 3 + 41.7);
        test_rc = 1'b1;
        wait_count(1500, waited);
        check(tcount >= 153 && tcount <= 154, $sformatf("entry mid-ramp, latch running: tcount %0d", tcount));
        $display("entry mid-ramp, latch running: tcount %0d", tcount);
        stop_ramps();

        // ---- after an overload (R6): x1 beyond a threshold, the latch already at the far side (tl = 0) when TEST_RC
        //      rises; its first reversal comes 0.3 to 4.7 cycles later (inside the synchroniser and arming cycles
        //      for the early ones, where it may be missed: the next one starts the count), then 9.6-cycle half-ramps
        measure_in(96.0, 3.0, 1.9, 1000, 1'b0, 153, 154, "after overload 0.3");
        measure_in(96.0, 11.0, 6.4, 1000, 1'b0, 153, 154, "after overload 1.1");
        measure_in(96.0, 25.0, 0.7, 1000, 1'b0, 153, 154, "after overload 2.5");
        measure_in(96.0, 47.0, 5.3, 1000, 1'b0, 153, 154, "after overload 4.7");

        // ---- TEST_RC rising mid-conversion: q keeps changing every cycle (the d monitor checks it throughout)
        for (int j = 0; j < 3; j++) begin
            stop_ramps();
            test_rc = 1'b0; tl = 1'b1; cycles(6);
            fork
                begin
                    repeat (260) @(negedge clk) q = 7'((1 << $urandom_range(7, 0)) - 1);
                end
                begin
                    cycles(17 + 5 * j); #(4.1 + 2.3 * j);
                    test_rc = 1'b1;
                    start_ramps(55.0 + 13.0 * j, 96.0, 1000);
                    wait_count(1500, waited);
                    check(tcount >= 153 && tcount <= 154, $sformatf("mid-conversion %0d: tcount %0d", j, tcount));
                    $display("TEST_RC mid-conversion %0d: tcount %0d", j, tcount);
                end
            join
        end
        stop_ramps();

        // ---- abort: TEST_RC falls after 8 reversals; tcount stays 0, and the next measurement is right
        stop_ramps();
        test_rc = 1'b0; tl = 1'b1; cycles(6);
        #2.9 test_rc = 1'b1;
        start_ramps(33.0, 96.0, 1000);
        wait (nrev == 8);
        #3 test_rc = 1'b0;
        cycles(4); #0.2;
        check(tcount === 8'd0, "abort: tcount not 0 after TEST_RC fell mid-measurement");
        measure_in(96.0, 37.3, 3.3, 1000, 1'b1, 153, 154, "after abort");

        // ---- watchdog before the first reversal: the latch never reverses. TEST_RC rises between two CLK rises;
        //      two rises synchronise it, the third arms, and the 64th armed cycle (the 67th rise) shows 255
        stop_ramps();
        test_rc = 1'b0; tl = 1'b1; cycles(6);
        #3.1 test_rc = 1'b1;
        cycles(66); #0.2;
        check(tcount === 8'd0, "watchdog: fired before 64 armed cycles without a reversal");
        cycles(1); #0.2;
        check(tcount === 8'd255, "watchdog: no 255 on the 64th armed cycle without a reversal");

        // ---- watchdog between reversals: 5 reversals, then the latch sticks. A reversal is seen at the third rise
        //      after it (two synchroniser rises, then the edge detector), so 255 comes on the 67th rise after it
        stop_ramps();
        test_rc = 1'b0; tl = 1'b1; cycles(6);
        #6.2 test_rc = 1'b1;
        start_ramps(30.0, 96.0, 5);
        wait (nrev == 5);
        cycles(66); #0.2;
        check(tcount === 8'd0, "watchdog between reversals: fired before 64 cycles");
        cycles(1); #0.2;
        check(tcount === 8'd255, "watchdog between reversals: no 255 on the 64th cycle after the last reversal");
        cycles(80); #0.2;
        check(tcount === 8'd255, "watchdog between reversals: 255 did not hold");
        // a half-ramp of 63 cycles is not a time-out: 16 x 63 = 1008 counts, saturated to 255 at the 17th reversal
        measure_in(630.0, 20.0, 6.1, 1000, 1'b1, 255, 255, "63-cycle half-ramps");

        // ---- saturation: 15.9 cycles -> 254.4 (254 or 255), 16.5 -> 264 and 20 -> 320 shown as 255 (no wrap)
        measure_in(159.0, 20.0, 6.1, 1000, 1'b1, 254, 255, "near saturation 15.9");
        measure_in(165.0, 20.0, 2.6, 1000, 1'b1, 255, 255, "saturation 16.5");
        measure_in(200.0, 20.0, 6.1, 1000, 1'b1, 255, 255, "saturation 20");

        // ---- a TEST_RC low pulse of one cycle does not arm: tcount goes to 0 and stays 0
        measure_in(96.0, 37.3, 3.3, 1000, 1'b1, 153, 154, "before glitch");
        @(posedge clk) #1 test_rc = 1'b0;
        @(posedge clk) #1 test_rc = 1'b1;
        start_ramps(10.0, 96.0, 1000);
        cycles(300); #0.2;
        check(tcount === 8'd0, "glitch: a 1-cycle TEST_RC low pulse re-armed the sequencer");
        stop_ramps();

        $display("failures = %0d", failures);
        $finish;
    end
endmodule
