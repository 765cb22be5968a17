// Self-checking Icarus testbench of larmod_logic on a behavioural model of the test-mode ramp; prints "failures = N".
`timescale 1ns/1ps
module larmod_logic_tb;
    localparam int MAX_CYCLES = 400000;     // the bench ends after about 40k cycles

    logic clk = 1'b0;
    logic test_rc, tl;
    logic [6:0] q;
    logic [2:0] d;
    logic [7:0] tcount;
    logic chop, blank;
    int failures = 0;

    larmod_logic dut (.clk(clk), .test_rc(test_rc), .tl(tl), .q(q), .d(d), .tcount(tcount), .chop(chop),
                      .blank(blank));

    always #5 clk = ~clk;   // 100 MHz

    // hung bench: stop by cycle count, with no failures line
    int ncycles = 0;
    always @(posedge clk) begin
        ncycles++;
        if (ncycles >= MAX_CYCLES) $fatal(1, "bench hung: %0d cycles without reaching its end", MAX_CYCLES);
    end

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL t %0t: %s (tcount %0d)", $time, what, tcount);
        end
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    // d monitor: one-cycle latency, no reset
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

    // ramp model
    // x1 ramps between the trip points of SA7 (top) and SA1 (bottom), which carry the comparator offsets, negated
    // while CHOP = 1. tl (1 = ramping down) reverses TD_LATCH after x1 crosses the trip point ahead, but not while
    // BLANK = 1, and x1 turns TD_LOOP after tl. A half-ramp therefore lasts span / slope + 2 (TD_LATCH + TD_LOOP).
    localparam real T = 10.0;
    localparam real TOP = 257.0;            // mV
    localparam real BOTTOM = -257.0;
    localparam real TD_LATCH = 1.0;         // ns
    localparam real TD_LOOP = 1.7;
    localparam real TD = TD_LATCH + TD_LOOP;
    localparam real NOMINAL = (100.0 + 2.0 * TD) / T;  // half-ramp in cycles at 51.4 mV a cycle (S = 10 cycles)
    localparam real MIN_GAP = 70.0;         // x1 from either trip point during a blank, at 51.4 mV a cycle or faster

    real     slope = 5.14;                  // mV/ns
    real     x_ref = 0.0;
    realtime t_ref = 0.0;
    int      dir = 1;
    bit      running = 1'b0;
    real     offset_sa1 = 0.0, offset_sa7 = 0.0;
    int      gen = 0;
    int      nrev = 0;                      // tl reversals since the ramp started
    realtime t_rev = -1000.0;
    int      misfires = 0;
    int      held = 0;                      // crossings that had to wait for the end of a blank

    function automatic real x1_now();
        return running ? x_ref + dir * slope * ($realtime - t_ref) : x_ref;
    endfunction

    function automatic real chop_sign();
        return (chop === 1'b1) ? -1.0 : 1.0;
    endfunction

    function automatic real top_trip();
        return TOP + chop_sign() * offset_sa7;
    endfunction

    function automatic real bottom_trip();
        return BOTTOM + chop_sign() * offset_sa1;
    endfunction

    task automatic turn();
        x_ref = x1_now();
        t_ref = $realtime;
        dir = -dir;
    endtask

    task automatic reverse();
        tl = ~tl;
        nrev++;
        t_rev = $realtime;
    endtask

    // the latch stops reversing after `limit` reversals (a dead comparator)
    task automatic ramp(input int my, input int limit);
        real x, trip, ahead, delay, r;
        while (gen == my) begin
            x = x1_now();
            trip = (dir > 0) ? top_trip() : bottom_trip();
            ahead = dir * (trip - x);
            if (ahead > slope * 0.0006) begin
                delay = ahead / slope;
                if (delay > 1.0) delay = 1.0;
                #(delay);
            end else if (limit > 0) begin
                #(TD_LATCH);
                if (gen != my) break;
                if (blank === 1'b1) held++;
                while (blank === 1'b1 && gen == my) #0.01;
                if (gen != my) break;
                reverse();
                limit--;
                // a reversal on a CLK edge is a race in the simulator, not metastability: the stimulus must avoid it
                r = t_rev - 5.0 * $floor(t_rev / 5.0);
                check(r > 0.002 && r < 4.998, $sformatf("the bench put a reversal on a CLK edge at %0.3f ns", t_rev));
                #(TD_LOOP);
                if (gen != my) break;
                turn();
            end else begin
                #1.0;
            end
        end
    endtask

    // x1 held at x0 with the latch preset (dir0 = 1, ramping up) or at the far side (dir0 = -1, after an overload)
    task automatic hold(input real x0, input int dir0);
        gen++;
        running = 1'b0;
        x_ref = x0;
        dir = dir0;
        tl = (dir0 > 0) ? 1'b0 : 1'b1;
    endtask

    task automatic stop_ramp();
        x_ref = x1_now();
        running = 1'b0;
        gen++;
    endtask

    // half-ramp in cycles, including the two reversal delays
    task automatic start_ramp(input real half, input int limit);
        int g;
        slope = (TOP - BOTTOM) / (half * T - 2.0 * TD);
        t_ref = $realtime;
        running = 1'b1;
        nrev = 0;
        gen++;
        g = gen;
        fork
            ramp(g, limit);
        join_none
    endtask

    // BLANK and CHOP monitor
    realtime t_rise = 0.0;
    int      low_rises = 0;                 // CLK rises with TEST_RC low
    always @(posedge clk) begin
        t_rise = $realtime;
        low_rises = (test_rc === 1'b0) ? low_rises + 1 : 0;
    end

    // bookkeeping of one measurement, cleared by begin_measurement
    int      blanks = 0, toggles = 0, toggled = 0;
    int      rev_base = 0;                  // nrev when TEST_RC rose
    int      rev_at_toggle = -1;
    real     min_gap = 1.0e9;
    realtime t_blank = -1000.0;
    logic    blank_was, chop_was;

    task automatic begin_measurement();
        blanks = 0;
        toggles = 0;
        rev_base = nrev;
        rev_at_toggle = -1;
        min_gap = 1.0e9;
    endtask

    task automatic look_gap(input string when);
        real x, gap;
        if (!running) return;
        x = x1_now();
        gap = top_trip() - x;
        if (x - bottom_trip() < gap) gap = x - bottom_trip();
        if (gap < min_gap) min_gap = gap;
        if (slope >= 5.14 - 1e-6)
            check(gap >= MIN_GAP, $sformatf("x1 %0.1f mV is %0.1f mV from a trip point at %s", x, gap, when));
    endtask

    always @(blank) begin
        if (blank_was === 1'b0 && blank === 1'b1) begin
            blanks++;
            toggled = 0;
            t_blank = $realtime;
            check($realtime == t_rise, "BLANK rose away from a CLK rise");
            check(low_rises < 3, "BLANK while the sequencer is in reset");
            if (running)
                check($realtime - t_rev > 2.0 * T && $realtime - t_rev < 3.0 * T,
                      $sformatf("BLANK rose %0.4f ns after the reversal (t_rev %0.4f), not 2 to 3 cycles", $realtime - t_rev, t_rev));
            look_gap("the BLANK rise");
        end else if (blank_was === 1'b1 && blank === 1'b0) begin
            check($realtime - t_blank > T - 0.001 && $realtime - t_blank < T + 0.001,
                  $sformatf("BLANK lasted %0.3f ns, not one cycle", $realtime - t_blank));
            check(toggled == 1 || test_rc === 1'b0, $sformatf("BLANK held %0d CHOP toggles, not one", toggled));
            look_gap("the BLANK fall");
        end
        blank_was = blank;
    end

    // Outside a blank a toggle flips both comparators' stored decisions, so the model's latch misfires (R14).
    always @(chop) begin
        if (chop_was !== 1'bx && chop !== 1'bx && chop_was !== chop) begin
            if (blank === 1'b1 && $realtime > t_blank && $realtime < t_blank + T) begin
                toggles++;
                toggled++;
                if (rev_at_toggle < 0)
                    check(nrev - rev_base == 2 || nrev - rev_base == 3,
                          $sformatf("first CHOP toggle after %0d reversals, not 2", nrev - rev_base));
                else
                    check(nrev - rev_at_toggle == 2,
                          $sformatf("CHOP toggled %0d reversals after the last toggle, not 2", nrev - rev_at_toggle));
                rev_at_toggle = nrev;
            end else if (!(chop === 1'b0 && test_rc === 1'b0)) begin
                check(1'b0, "CHOP toggled outside a BLANK");
            end
            if (running && blank !== 1'b1) begin
                misfires++;
                reverse();
                turn();
            end
        end
        chop_was = chop;
    end

    // measurements
    // wait until tcount is nonzero or the limit; returns the cycles waited
    task automatic wait_count(input int limit, output int waited);
        waited = 0;
        while (tcount === 8'd0 && waited < limit) begin
            @(posedge clk); #0.2;
            waited++;
        end
    endtask

    // TEST_RC low 6 cycles with x1 held, then high `phase` ns after a CLK rise, which releases the ramp
    task automatic measure(input real half, input real x0, input int dir0, input real phase, input string name,
                           output int got);
        int waited;
        hold(x0, dir0);
        test_rc = 1'b0;
        cycles(6);
        #(phase);
        test_rc = 1'b1;
        start_ramp(half, 1000);
        begin_measurement();
        cycles(3); #0.2;
        check(tcount === 8'd0, {name, ": tcount not 0 while measuring"});
        wait_count(2500, waited);
        got = tcount;
    endtask

    // the count of the offset-free ramp and, for comparison, of the same ramp without chopping
    function automatic real ideal_count(input real half);
        return 16.0 * half;
    endfunction

    function automatic real unchopped_count(input real half);
        real s;
        s = (TOP - BOTTOM) / (half * T - 2.0 * TD);
        return 16.0 * ((TOP + offset_sa7 - BOTTOM - offset_sa1) / s + 2.0 * TD) / T;
    endfunction

    // a complete measurement: count in lo..hi, 8 toggles, CHOP back at 0, and the result held for 80 cycles while
    // the ramp keeps running, with no blank
    task automatic measure_in(input real half, input real x0, input int dir0, input real phase, input int lo,
                              input int hi, input string name);
        int got, b;
        measure(half, x0, dir0, phase, name, got);
        check(got >= lo && got <= hi, $sformatf("%s: tcount %0d outside %0d..%0d", name, got, lo, hi));
        check(toggles == 8 && blanks == 8, $sformatf("%s: %0d CHOP toggles in %0d blanks, not 8", name, toggles, blanks));
        check(chop === 1'b0, {name, ": CHOP not 0 at the end"});
        if (min_gap < 1.0e8)
            $display("%s: tcount %0d (expected %0d..%0d), x1 %0.0f mV or more from a trip point while blanked",
                     name, got, lo, hi, min_gap);
        else
            $display("%s: tcount %0d (expected %0d..%0d)", name, got, lo, hi);
        b = blanks;
        cycles(80); #0.2;
        check(tcount === 8'(got), {name, ": tcount did not hold"});
        check(blanks == b && chop === 1'b0, {name, ": BLANK or CHOP moved after the measurement"});
        stop_ramp();
    endtask

    // within one count of 16 half-ramps
    task automatic measure_near(input real half, input real x0, input int dir0, input real phase, input string name);
        real e;
        int lo, hi;
        e = ideal_count(half);
        lo = $rtoi(e - 1.0 + 0.999999);
        hi = $rtoi(e + 1.0);
        if (hi > 255) hi = 255;
        if (lo > 255) lo = 255;
        measure_in(half, x0, dir0, phase, lo, hi, name);
    endtask

    // opposite or equal offsets: the chopped count must be the offset-free one
    task automatic measure_offsets(input real half, input real sa1, input real sa7, input real x0, input int dir0,
                                   input real phase);
        string name, way;
        way = (dir0 > 0) ? "up" : "down";
        offset_sa1 = sa1;
        offset_sa7 = sa7;
        name = $sformatf("offsets SA1 %+0.0f SA7 %+0.0f mV, half-ramp %0.2f, start %0.0f mV %s (unchopped %0.1f)",
                         sa1, sa7, half, x0, way, unchopped_count(half));
        measure_near(half, x0, dir0, phase, name);
        offset_sa1 = 0.0;
        offset_sa7 = 0.0;
    endtask

    // fine sweep of the half-ramp in steps of 1/16 cycle (one count), from 144.5 to 175.5 counts. The ramp starts at
    // the top trip point going up, so the first reversal comes 1 ns after TEST_RC rises (`offs` after a CLK rise, or
    // random with `rnd`). At a fixed phase the count must never fall and rise by at most two, and with random phases
    // it may fall by one.
    function automatic real edge_margin(input real offs, input real half);
        real t, r, m;
        m = 5.0;
        for (int k = 0; k < 22; k++) begin
            t = offs + TD_LATCH + k * half * T;
            r = t - 5.0 * $floor(t / 5.0);
            if (r < m) m = r;
            if (5.0 - r < m) m = 5.0 - r;
        end
        return m;
    endfunction

    int seed = 20261220;
    task automatic sweep(input real offs, input bit rnd, input string name);
        int got, prev, first;
        real half, err, worst;
        prev = -1; worst = 0.0;
        for (int i = 0; i < 32; i++) begin
            half = 9.0 + (i + 0.5) / 16.0;
            if (rnd) begin
                offs = (370 + $unsigned($random(seed)) % 9000) / 1000.0;
                while (edge_margin(offs, half) < 0.05) offs = offs + 0.13;
            end
            measure(half, TOP, 1, offs, $sformatf("%s %0.4f", name, half), got);
            err = got - ideal_count(half);
            check(err >= -1.0 && err <= 1.0,
                  $sformatf("%s: half-ramp %0.4f cycles gave %0d, not within one of %0.1f", name, half, got,
                            ideal_count(half)));
            check(toggles == 8, $sformatf("%s: %0d CHOP toggles at %0.4f cycles", name, toggles, half));
            if (i > 0) begin
                if (!rnd)
                    check(got >= prev && got <= prev + 2,
                          $sformatf("%s: count went from %0d to %0d at %0.4f cycles", name, prev, got, half));
                else
                    check(got >= prev - 1 && got <= prev + 3,
                          $sformatf("%s: count went from %0d to %0d at %0.4f cycles", name, prev, got, half));
            end
            if (err > worst) worst = err;
            if (-err > worst) worst = -err;
            if (i == 0) first = got;
            prev = got;
            stop_ramp();
        end
        $display("%s: 32 half-ramps of 9.03..10.97 cycles, counts %0d..%0d, worst error %0.2f count",
                 name, first, prev, worst);
    endtask

    initial begin
        int waited, got;

        // power-up with TEST_RC = 1: the outputs are known once the synchronised TEST_RC is 0
        test_rc = 1'b1; tl = 1'b0; q = 7'b0;
        cycles(5);
        #2 test_rc = 1'b0;
        cycles(2); #0.2;
        check(tcount === 8'd0 && chop === 1'b0, "power-up: tcount or CHOP not 0 once the synchronised TEST_RC is 0");
        cycles(1); #0.2;
        check(blank === 1'b0, "power-up: BLANK not 0 one cycle later");
        cycles(2); #0.2;
        check(tcount === 8'd0 && chop === 1'b0 && blank === 1'b0, "power-up: outputs not 0 after 2 cycles at 0");

        // encoder: every thermometer code and one bubble, q changed at CLK fall
        for (int k = 0; k <= 7; k++) begin
            @(negedge clk) q = 7'((1 << k) - 1);
            @(posedge clk) #0.1;
            check(d === 3'(k), $sformatf("encoder: code %0d gave %0d", k, d));
        end
        @(negedge clk) q = 7'b0001011;
        @(posedge clk) #0.1;
        check(d === 3'd3, "encoder: bubble 0001011 not 3");
        @(negedge clk) q = 7'b1111111;
        #1 check(d === 3'd3, "latency: d moved before the CLK rise");
        @(posedge clk) #0.1;
        check(d === 3'd7, "latency: d not 7 one rise after q");

        // nominal ramp and two slopes
        measure_near(NOMINAL, BOTTOM, 1, 3.3, "nominal");
        measure_near(9.6, BOTTOM, 1, 3.3, "ramp 9.6");
        measure_near(12.3, BOTTOM, 1, 7.9, "ramp 12.3");
        measure_near(8.125, BOTTOM, 1, 4.0, "ramp 8.125 (count 130)");
        measure_near(14.6875, BOTTOM, 1, 1.2, "ramp 14.6875 (count 235)");

        // fine sweep at three fixed phases and one random phase a point
        sweep(0.72, 1'b0, "sweep phase 0.072");
        sweep(3.53, 1'b0, "sweep phase 0.353");
        sweep(7.28, 1'b0, "sweep phase 0.728");
        sweep(0.0, 1'b1, "sweep random phase");

        // comparator offsets (R13), with the first reversal at the top (start up) and at the bottom (start down)
        measure_offsets(NOMINAL, 5.0, -5.0, BOTTOM, 1, 3.3);
        measure_offsets(NOMINAL, 15.0, -15.0, BOTTOM, 1, 6.7);
        measure_offsets(NOMINAL, -15.0, 15.0, BOTTOM, 1, 2.2);
        measure_offsets(NOMINAL, 15.0, -15.0, TOP, -1, 8.1);
        measure_offsets(NOMINAL, -15.0, 15.0, TOP, -1, 4.6);
        measure_offsets(NOMINAL, 10.0, 10.0, BOTTOM, 1, 5.5);
        measure_offsets(8.125, 15.0, -15.0, BOTTOM, 1, 0.9);
        measure_offsets(14.6875, 15.0, -15.0, TOP, -1, 7.7);

        // entry beyond a trip point (R15). With the latch at the near side the first reversal comes 1 ns after
        // TEST_RC rises; at phases past 9 ns the synchroniser sees it after the arming cycle, so the sequencer counts
        // it as the first. With the latch at the far side the first half-ramp is long.
        measure_near(NOMINAL, 400.0, 1, 3.3, "entry +400 mV, near side");
        measure_near(NOMINAL, 400.0, 1, 9.3, "entry +400 mV, near side, first reversal seen");
        measure_near(NOMINAL, 520.0, 1, 6.1, "entry +520 mV, near side");
        measure_near(NOMINAL, 520.0, 1, 9.6, "entry +520 mV, near side, first reversal seen");
        measure_near(NOMINAL, -400.0, -1, 2.7, "entry -400 mV, near side");
        measure_near(NOMINAL, -400.0, -1, 9.4, "entry -400 mV, near side, first reversal seen");
        measure_near(NOMINAL, -520.0, -1, 9.1, "entry -520 mV, near side, first reversal seen");
        measure_near(NOMINAL, 400.0, -1, 5.2, "entry +400 mV, far side");
        measure_near(NOMINAL, -400.0, 1, 8.8, "entry -400 mV, far side");
        offset_sa1 = 15.0; offset_sa7 = -15.0;
        measure_near(NOMINAL, 520.0, 1, 9.6, "entry +520 mV, offsets SA1 +15 SA7 -15 mV");
        measure_near(NOMINAL, -520.0, -1, 9.2, "entry -520 mV, offsets SA1 +15 SA7 -15 mV");
        offset_sa1 = 0.0; offset_sa7 = 0.0;

        // entry mid-window: the first reversal ends a partial half-ramp
        measure_near(NOMINAL, TOP - 51.4, 1, 2.3, "entry mid-window 0.1");
        measure_near(NOMINAL, 0.0, 1, 4.9, "entry mid-window 0.5");
        measure_near(NOMINAL, BOTTOM + 51.4, 1, 8.1, "entry mid-window 0.9");

        // the ramp already running when TEST_RC rises
        hold(BOTTOM, 1);
        test_rc = 1'b0;
        cycles(6);
        #1.3 start_ramp(NOMINAL, 1000);
        #(NOMINAL * T * 3 + 41.7);
        test_rc = 1'b1;
        begin_measurement();
        wait_count(2500, waited);
        check(tcount >= 168 && tcount <= 169 && toggles == 8,
              $sformatf("ramp running at entry: tcount %0d, %0d toggles", tcount, toggles));
        $display("ramp running at entry: tcount %0d (expected 168..169)", tcount);
        stop_ramp();

        // TEST_RC rising mid-conversion, q changing every cycle
        for (int j = 0; j < 3; j++) begin
            hold(BOTTOM + 100.0 * j, 1);
            test_rc = 1'b0;
            cycles(6);
            fork
                begin
                    repeat (300) @(negedge clk) q = 7'((1 << $urandom_range(7, 0)) - 1);
                end
                begin
                    cycles(17 + 5 * j); #(4.1 + 2.3 * j);
                    test_rc = 1'b1;
                    start_ramp(NOMINAL, 1000);
                    begin_measurement();
                    wait_count(2500, waited);
                    check(tcount >= 168 && tcount <= 169, $sformatf("mid-conversion %0d: tcount %0d", j, tcount));
                    $display("TEST_RC mid-conversion %0d: tcount %0d (expected 168..169)", j, tcount);
                end
            join
            stop_ramp();
        end

        // TEST_RC falling mid-measurement: 3 ns after reversal 7 (CHOP at 1), and 3 ns and 13 ns after reversal 6
        // (the blank and toggle of reversal 6 meet the reset). Then the outputs are 0 and the next measurement right.
        for (int j = 0; j < 3; j++) begin
            hold(BOTTOM, 1);
            test_rc = 1'b0;
            cycles(6);
            #2.9 test_rc = 1'b1;
            start_ramp(NOMINAL, 1000);
            begin_measurement();
            wait (nrev == (j == 0 ? 7 : 6));
            #(j == 2 ? 13.0 : 3.0);
            if (j == 0) check(chop === 1'b1, "abort: CHOP not 1 after reversal 7");
            test_rc = 1'b0;
            stop_ramp();
            hold(x1_now(), 1);
            cycles(2); #0.2;
            check(tcount === 8'd0 && chop === 1'b0,
                  $sformatf("abort %0d: tcount or CHOP not 0 once the synchronised TEST_RC is 0", j));
            cycles(1); #0.2;
            check(blank === 1'b0, $sformatf("abort %0d: BLANK not 0 a cycle later", j));
            cycles(10); #0.2;
            check(tcount === 8'd0 && chop === 1'b0 && blank === 1'b0, $sformatf("abort %0d: outputs not 0", j));
            measure_near(NOMINAL, BOTTOM, 1, 3.3 + j, $sformatf("after abort %0d", j));
        end

        // watchdog before the first reversal: the latch never reverses. Two rises synchronise TEST_RC, the third
        // arms, and the 64th armed cycle (the 67th rise) shows 255.
        hold(BOTTOM, 1);
        test_rc = 1'b0;
        cycles(6);
        #3.1 test_rc = 1'b1;
        cycles(66); #0.2;
        check(tcount === 8'd0, "watchdog: fired before 64 armed cycles without a reversal");
        cycles(1); #0.2;
        check(tcount === 8'd255, "watchdog: no 255 on the 64th armed cycle without a reversal");
        check(chop === 1'b0 && blank === 1'b0, "watchdog: CHOP or BLANK moved without a reversal");

        // watchdog between reversals: 5 reversals, then the latch sticks. A reversal is seen at the third rise after
        // it, so 255 comes on the 67th rise after it.
        hold(BOTTOM, 1);
        test_rc = 1'b0;
        cycles(6);
        #6.2 test_rc = 1'b1;
        start_ramp(NOMINAL, 5);
        begin_measurement();
        wait (nrev == 5);
        cycles(66); #0.2;
        check(tcount === 8'd0, "watchdog between reversals: fired before 64 cycles");
        cycles(1); #0.2;
        check(tcount === 8'd255, "watchdog between reversals: no 255 on the 64th cycle after the last reversal");
        check(toggles == 2, $sformatf("watchdog between reversals: %0d CHOP toggles, not 2", toggles));
        cycles(80); #0.2;
        check(tcount === 8'd255, "watchdog between reversals: 255 did not hold");
        stop_ramp();

        // 63-cycle half-ramps are no time-out: 16 x 63 saturates to 255 at the 18th reversal
        measure_in(63.0, BOTTOM, 1, 6.1, 255, 255, "63-cycle half-ramps");

        // saturation: 15.9 cycles gives 254.4, 16.5 and 20 show 255 (no wrap)
        measure_in(15.9, BOTTOM, 1, 6.1, 254, 255, "near saturation 15.9");
        measure_in(16.5, BOTTOM, 1, 2.6, 255, 255, "saturation 16.5");
        measure_in(20.0, BOTTOM, 1, 6.1, 255, 255, "saturation 20");

        // a one-cycle TEST_RC low pulse does not arm: tcount goes to 0 and stays 0, with no blank
        measure_near(NOMINAL, BOTTOM, 1, 3.3, "before glitch");
        @(posedge clk) #1 test_rc = 1'b0;
        hold(BOTTOM, 1);
        @(posedge clk) #1 test_rc = 1'b1;
        #1.3 start_ramp(NOMINAL, 1000);
        begin_measurement();
        cycles(300); #0.2;
        check(tcount === 8'd0, "glitch: a 1-cycle TEST_RC low pulse re-armed the sequencer");
        check(blanks == 0 && chop === 1'b0, "glitch: BLANK or CHOP moved without a measurement");
        stop_ramp();

        check(misfires == 0, $sformatf("%0d latch misfires on CHOP toggles outside a blank", misfires));
        $display("latch misfires %0d, crossings held by a blank %0d", misfires, held);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
