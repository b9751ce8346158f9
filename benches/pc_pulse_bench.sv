// -----------------------------------------------------------------------------
// pc_pulse_bench.sv        self-checking testbench of pc_pulse
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module pc_pulse_bench #(
    parameter int STRETCH = 7500
);

    localparam int  NORMAL_PERIOD = 256;
    localparam int  TEST_PERIOD   = 16;
    localparam int  SETTLE        = 2 * NORMAL_PERIOD + 8;
    localparam int  RANDOM_STEPS  = 3000;
    localparam int  LONG_RESET    = 20000;
    localparam int  MAX_REPORTS   = 20;
    localparam real CLOCK_NS      = 20.0;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic test  = 1'b0;
    logic pulse;

    int failures = 0;
    int checked  = 0;
    int seed     = 20261225;

    pc_pulse #(.STRETCH(STRETCH)) dut (.clk(clk), .rst_n(rst_n), .test(test), .pulse(pulse));

    always #(CLOCK_NS / 2) clk = ~clk;

    function automatic int period(input logic level);
        return level ? TEST_PERIOD : NORMAL_PERIOD;
    endfunction

    // =========================================================================
    // Reference model
    // =========================================================================
    // Edges are counted from reset release. The pulse is high through the
    // first STRETCH edges, and the period count starts at the edge after them.
    // The level that selects the period at edge e is test as it was sampled at
    // edge e-2, and low before that.

    int   edges      = 0;
    int   changed_at = 0;
    logic sampled [4];
    logic level      = 1'b0;
    logic expected   = 1'b1;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            edges      = 0;
            changed_at = 0;
            level      = 1'b0;
            expected   = 1'b1;
        end else begin
            edges++;
            sampled[edges % 4] = test;

            if (edges > 2 && sampled[(edges - 2) % 4] !== level) begin
                level      = sampled[(edges - 2) % 4];
                changed_at = edges;
            end

            if (edges <= STRETCH)
                expected = 1'b1;
            else
                expected = (edges - STRETCH - 1) % period(level) == period(level) - 1;
        end

    // =========================================================================
    // Checker
    // =========================================================================

    int last_pulse   = 0;
    int dut_pulses   = 0;
    int model_pulses = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_REPORTS)
            $display("FAIL %0.1f ns, edge %0d: %s", $realtime, edges, message);
    endtask

    always @(negedge rst_n) begin
        last_pulse = 0;
        #1;
        if (pulse !== 1'b1) fail("pulse not set by reset");
    end

    always @(negedge clk)
        if (!rst_n || edges == 0) begin
            if (pulse !== 1'b1) fail($sformatf("pulse %b in reset", pulse));
        end else begin
            checked++;
            if (pulse !== expected) fail($sformatf("pulse %b, model %b", pulse, expected));

            if (edges > STRETCH) begin
                if (expected) model_pulses++;
                if (pulse === 1'b1) begin
                    dut_pulses++;
                    if (last_pulse > 0) check_spacing(edges - last_pulse);
                    last_pulse = edges;
                end
            end
        end

    // ---- spacing of successive pulses ---------------------------------------
    // A change of the synchronised level may shorten or stretch one period,
    // but never brings two pulses closer than the test period.
    task automatic check_spacing(input int spacing);
        if (spacing == 1)
            fail("pulse wider than one clock");
        else if (spacing < TEST_PERIOD || spacing > NORMAL_PERIOD)
            fail($sformatf("pulses %0d clocks apart", spacing));
        else if (changed_at <= last_pulse && spacing != period(level))
            fail($sformatf("period %0d clocks with test synchronised %b", spacing, level));
    endtask

    task automatic close_window(input string name);
        if (dut_pulses != model_pulses)
            fail($sformatf("%s: %0d pulses, model %0d", name, dut_pulses, model_pulses));
        dut_pulses   = 0;
        model_pulses = 0;
    endtask

    // ---- reset stretch ------------------------------------------------------
    // Timed from the rst_n edge itself, apart from the model: the first fall
    // of the pulse after a release comes at edge STRETCH+1, between STRETCH
    // and STRETCH+1 clock periods later.
    realtime released_at = 0.0;
    realtime high        = 0.0;
    logic    stretching  = 1'b0;
    int      releases    = 0;
    int      restarts    = 0;
    int      stretches   = 0;

    always @(posedge rst_n) begin
        released_at = $realtime;
        stretching  = 1'b1;
        releases++;
    end

    always @(negedge rst_n)
        if (stretching) begin
            stretching = 1'b0;
            restarts++;
        end

    always @(negedge pulse)
        if (stretching) begin
            high       = $realtime - released_at;
            stretching = 1'b0;
            stretches++;
            $display("stretch %0d: pulse fell at edge %0d, %0.3f ns after rst_n rose",
                     STRETCH, edges, high);
            if (edges != STRETCH + 1)
                fail($sformatf("stretch ended at edge %0d, not %0d", edges, STRETCH + 1));
            if (high <= STRETCH * CLOCK_NS || high > (STRETCH + 1) * CLOCK_NS)
                fail($sformatf("stretch of %0.3f ns", high));
        end

    task automatic close_stretches(input string name);
        if (stretches + restarts != releases || stretching)
            fail($sformatf("%s: %0d releases, %0d stretches ended, %0d restarted",
                           name, releases, stretches, restarts));
    endtask

    // =========================================================================
    // Stimulus
    // =========================================================================
    // Inputs change 2 ns after a falling edge, clear of the sampling edge.

    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
        #2;
    endtask

    task automatic at_phase(input int phase);
        @(negedge clk);
        while ((edges - STRETCH) % NORMAL_PERIOD != phase) @(negedge clk);
        #2;
    endtask

    task automatic reset_for(input int low, input string name);
        rst_n = 1'b0;
        clocks(low);
        rst_n = 1'b1;
        clocks(STRETCH + SETTLE);
        close_window(name);
        close_stretches(name);
    endtask

    task automatic restart_after(input int high);
        rst_n = 1'b0;
        clocks(1);
        rst_n = 1'b1;
        clocks(high);
    endtask

    initial begin
        // reset with the clock running
        clocks(8);
        rst_n = 1'b1;

        // steady normal and test modes
        clocks(STRETCH + 3 * NORMAL_PERIOD);
        close_window("normal mode");
        close_stretches("first reset");
        test = 1'b1;
        clocks(3 * NORMAL_PERIOD);
        close_window("test mode");
        test = 1'b0;
        clocks(SETTLE);
        close_window("back to normal");

        // test raised and dropped at every phase of the count
        for (int phase = 0; phase < NORMAL_PERIOD; phase++) begin
            at_phase(phase);
            test = 1'b1;
            clocks(SETTLE);
            close_window($sformatf("test raised at phase %0d", phase));

            at_phase(phase);
            test = 1'b0;
            clocks(SETTLE);
            close_window($sformatf("test dropped at phase %0d", phase));
        end

        // test toggled faster than the test period
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            test = ~test;
            clocks(1 + {$random(seed)} % 40);
        end
        clocks(SETTLE);
        close_window("random toggling");

        // resets of one clock, 1 us and longer than any stretch
        test = 1'b0;
        clocks(SETTLE);
        close_window("before the short resets");
        reset_for(1, "one-clock reset");
        reset_for(50, "1 us reset");
        reset_for(LONG_RESET, "long reset");

        // a glitch of 3 ns between edges
        @(posedge clk);
        #3 rst_n = 1'b0;
        #3 rst_n = 1'b1;
        clocks(STRETCH + SETTLE);
        close_window("3 ns reset");
        close_stretches("3 ns reset");

        // reset asserted again one clock, half the stretch and the whole
        // stretch after release, before the pulse falls
        restart_after(1);
        restart_after(STRETCH / 2);
        restart_after(STRETCH);
        reset_for(1, "reset during the stretch");

        // reset asserted between edges in test mode
        test = 1'b1;
        @(posedge clk);
        #3 rst_n = 1'b0;
        clocks(5);
        rst_n = 1'b1;
        clocks(STRETCH + SETTLE);
        close_window("reset in test mode");
        close_stretches("reset in test mode");

        $display("bench done: %0d edges checked, %0d failures", checked, failures);
        $finish;
    end

endmodule
