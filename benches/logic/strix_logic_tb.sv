// Strix logic testbench
`timescale 1ns / 1fs

module strix_logic_tb;

    localparam real PERIOD = 976.5625;
    localparam real HALF = PERIOD / 2.0;

    // Gate-level runs use unit delays, so every output has settled 5 ns after its cause.
    localparam real SETTLE = 5.0;

    // Release rst_n at least this far from either clock edge, outside the flops' recovery and removal windows.
    localparam real GUARD = 20.0;

    // SR latch delay after the rising edge
    localparam real LATCH_MIN = 0.5;
    localparam real LATCH_MAX = 29.0;

    localparam int REPORT_LIMIT = 10;

    logic clk, rst_n, q;
    wire bs, rst_int;

    strix_logic dut (.clk(clk), .rst_n(rst_n), .q(q), .bs(bs), .rst_int(rst_int));

    // run settings
    string view = "rtl";
    int seed = 1729;
    int bit_seed;
    int cycles = 40000;
    int progress_every = 5000;

    // tallies
    int checks = 0;
    int failures = 0;
    int reported = 0;
    int unknown_outputs = 0;
    int pulses = 0;
    int short_pulses = 0;
    real shortest_pulse = PERIOD;
    int cycle = 0;

    bit clock_on = 0;
    bit q_on = 0;
    bit checking = 0;
    real last_rise = -1.0e9;
    real last_fall = -1.0e9;
    real last_reset = -1.0e9;
    real last_input = -1.0e9;

    function automatic int pick(input int low, input int high);
        pick = low + ({$random(seed)} % (high - low + 1));
    endfunction

    function automatic real pick_ns(input real low, input real high);
        pick_ns = low + (high - low) * ({$random(seed)} % 1000001) / 1.0e6;
    endfunction

    function automatic bit recent(input real since);
        recent = ($realtime - since) <= SETTLE;
    endfunction

    task automatic fail(input string what);
        failures = failures + 1;
        if (reported < REPORT_LIMIT) begin
            $display("FAIL at %0.3f ns, cycle %0d: %s", $realtime, cycle, what);
            reported = reported + 1;
        end
    endtask

    // reference model
    logic model_bs;
    int model_rises;
    wire model_rst_int = (rst_n !== 1'b1) || (model_rises < 2);

    always @(negedge rst_n) begin
        model_bs = 1'b0;
        model_rises = 0;
    end

    always @(posedge clk)
        if (rst_n === 1'b1 && model_rises < 2)
            model_rises = model_rises + 1;

    always @(negedge clk)
        if (rst_n === 1'b1)
            model_bs = q;

    // compare the outputs once nothing has moved for SETTLE
    task automatic compare(input string where);
        if (checking && ($realtime - last_input) >= SETTLE) begin
            checks = checks + 2;
            if (bs !== model_bs)
                fail($sformatf("bs is %b, expected %b (%s)", bs, model_bs, where));
            if (rst_int !== model_rst_int)
                fail($sformatf("rst_int is %b, expected %b (%s)", rst_int, model_rst_int, where));
        end
    endtask

    always @(negedge rst_n) begin
        last_reset = $realtime;
        last_input = $realtime;
        #(SETTLE) compare("after rst_n fell");
    end

    always @(posedge rst_n) begin
        last_input = $realtime;
        #(SETTLE) compare("after rst_n rose");
    end

    always @(posedge clk) #(SETTLE) compare("after the rising edge");
    always @(negedge clk) #(SETTLE) compare("after the falling edge");

    // flag outputs that move with no cause
    always @(bs)
        if (checking && !recent(last_fall) && !recent(last_reset)) begin
            checks = checks + 1;
            fail($sformatf("bs moved to %b away from a falling edge or reset", bs));
        end

    always @(rst_int)
        if (checking && !recent(last_rise) && !recent(last_reset)) begin
            checks = checks + 1;
            fail($sformatf("rst_int moved to %b away from a rising edge or reset", rst_int));
        end

    // clock, sampled just ahead of each edge
    initial begin
        clk = 1'bx;
        wait (clock_on);
        clk = 1'b0;
        last_input = $realtime;
        forever begin
            #(HALF - 1.0) compare("before the rising edge");
            #1.0;
            last_rise = $realtime;
            last_input = $realtime;
            clk = 1'b1;
            cycle = cycle + 1;
            if (checking && cycle % progress_every == 0)
                $display("progress: %s cycle %0d of %0d, %0d checks, %0d failures",
                         view, cycle, cycles, checks, failures);
            #(HALF - 1.0) compare("before the falling edge");
            #1.0;
            last_fall = $realtime;
            last_input = $realtime;
            clk = 1'b0;
        end
    end

    // latched comparator bit, moving shortly after each rising edge
    // The bit draws from its own seed, so RTL and gate-level runs see the same stimulus.
    initial q = 1'bx;
    always @(posedge clk)
        if (q_on) begin
            #(LATCH_MIN + (LATCH_MAX - LATCH_MIN) * ({$random(bit_seed)} % 1000001) / 1.0e6);
            q = $random(bit_seed);
        end

    // count the outputs that are unknown at a reset checkpoint
    bit bs_unknown = 0;
    bit rst_int_unknown = 0;

    task automatic sample_unknown(input string where);
        if ($isunknown(bs) && !bs_unknown) begin
            bs_unknown = 1;
            $display("reset test: bs is %b %s", bs, where);
        end
        if ($isunknown(rst_int) && !rst_int_unknown) begin
            rst_int_unknown = 1;
            $display("reset test: rst_int is %b %s", rst_int, where);
        end
    endtask

    // release rst_n at a random phase at least GUARD from either clock edge
    task automatic release_reset();
        real phase;
        phase = pick_ns(GUARD, HALF - GUARD);
        if ($random(seed) & 1)
            phase = phase + HALF;
        @(posedge clk);
        #(phase) rst_n = 1'b1;
    endtask

    // check that rst_int releases on the second rising edge
    task automatic check_release();
        for (int edge_count = 1; edge_count <= 3; edge_count++) begin
            @(posedge clk);
            #(SETTLE);
            checks = checks + 1;
            if (rst_int !== (edge_count < 2 ? 1'b1 : 1'b0))
                fail($sformatf("rst_int is %b after rising edge %0d since release", rst_int, edge_count));
        end
    endtask

    // pulse rst_n low from a random phase, for one of three lengths
    task automatic reset_pulse();
        real start, width, end_phase, distance;
        int kind;

        kind = pick(0, 2);
        if (kind == 0)
            width = pick_ns(2.0, 40.0);
        else if (kind == 1)
            width = pick_ns(40.0, PERIOD - 2.0 * GUARD);
        else
            width = pick_ns(PERIOD, 6.0 * PERIOD);

        // Start at least 2 ns from an edge, because the samples 1 ns ahead of each edge must see settled outputs.
        start = pick_ns(2.0, HALF - 2.0);
        if ($random(seed) & 1)
            start = start + HALF;

        // move the release away from the clock edges
        end_phase = start + width;
        while (end_phase >= HALF)
            end_phase = end_phase - HALF;
        distance = (end_phase < HALF - end_phase) ? end_phase : HALF - end_phase;
        if (distance < GUARD)
            width = width + 2.0 * GUARD;

        @(posedge clk);
        #(start) rst_n = 1'b0;
        #(width) rst_n = 1'b1;
        pulses = pulses + 1;
        if (width < PERIOD)
            short_pulses = short_pulses + 1;
        if (width < shortest_pulse)
            shortest_pulse = width;
        check_release();
    endtask

    // stop a run whose clock has stalled
    initial begin
        #1.0;
        #((cycles + 2000) * PERIOD);
        $fatal(1, "watchdog: %s stalled at cycle %0d", view, cycle);
    end

    initial begin
        void'($value$plusargs("view=%s", view));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("cycles=%d", cycles));
        bit_seed = seed + 7919;
        void'($value$plusargs("progress=%d", progress_every));
        $display("start: %s, seed %0d, %0d cycles", view, seed, cycles);

        // reset test: every input unknown, then reset with clock and bit still unknown
        rst_n = 1'bx;
        #(3.0 * PERIOD);
        rst_n = 1'b0;
        #(SETTLE) sample_unknown("with rst_n low and the clock unknown");

        // start the clock in reset, the bit still unknown
        clock_on = 1;
        repeat (3) @(posedge clk);
        #(SETTLE) sample_unknown("in reset with the clock running");
        checking = 1;

        // release once the bit is driven
        q_on = 1;
        release_reset();
        check_release();
        @(negedge clk);
        #(SETTLE) sample_unknown("after release");
        unknown_outputs = bs_unknown + rst_int_unknown;
        $display("reset test: %s, %0d unknown outputs after reset", view, unknown_outputs);

        // random bits with rst_n pulses between stretches
        while (cycle < cycles) begin
            repeat (pick(100, 600)) @(posedge clk);
            if (cycle < cycles - 10)
                reset_pulse();
        end

        $display("reset pulses: %0d, %0d shorter than a period, shortest %0.2f ns",
                 pulses, short_pulses, shortest_pulse);
        $display("summary: view %s, cycles %0d, checks %0d, failures %0d, unknown outputs %0d",
                 view, cycle, checks, failures, unknown_outputs);
        $finish;
    end

endmodule
