// -----------------------------------------------------------------------------
// pc_pulse_bench.sv        self-checking testbench of pc_pulse
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module pc_pulse_bench;

    localparam int NORMAL_PERIOD = 256;
    localparam int TEST_PERIOD   = 16;
    localparam int SETTLE        = 2 * NORMAL_PERIOD + 8;
    localparam int RANDOM_STEPS  = 3000;
    localparam int MAX_REPORTS   = 20;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic test  = 1'b0;
    logic pulse;

    int failures = 0;
    int checked  = 0;
    int seed     = 20261225;

    pc_pulse dut (.clk(clk), .rst_n(rst_n), .test(test), .pulse(pulse));

    always #10 clk = ~clk;

    function automatic int period(input logic level);
        return level ? TEST_PERIOD : NORMAL_PERIOD;
    endfunction

    // =========================================================================
    // Reference model
    // =========================================================================
    // Edges are counted from reset release. The level that selects the period
    // at edge e is test as it was sampled at edge e-2, and low before that.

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

            expected = (edges - 1) % period(level) == period(level) - 1;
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
            if (expected) model_pulses++;

            if (pulse === 1'b1) begin
                dut_pulses++;
                if (last_pulse > 0) check_spacing(edges - last_pulse);
                last_pulse = edges;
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
        while (edges % NORMAL_PERIOD != phase) @(negedge clk);
        #2;
    endtask

    initial begin
        // reset with the clock running
        clocks(8);
        rst_n = 1'b1;

        // steady normal and test modes
        clocks(3 * NORMAL_PERIOD);
        close_window("normal mode");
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

        // reset asserted between edges in test mode
        test = 1'b1;
        @(posedge clk);
        #3 rst_n = 1'b0;
        clocks(5);
        rst_n = 1'b1;
        clocks(SETTLE);
        close_window("reset in test mode");

        $display("bench done: %0d edges checked, %0d failures", checked, failures);
        $finish;
    end

endmodule
