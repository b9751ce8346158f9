// -----------------------------------------------------------------------------
// pc_pulse_reset.sv        unknown outputs of pc_pulse through reset
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module pc_pulse_reset #(
    parameter int STRETCH = 7500
);

    localparam int MAX_REPORTS = 20;

    logic clk;
    logic rst_n;
    logic test;
    logic pulse;

    int samples = 0;
    int unknown = 0;

    pc_pulse #(.STRETCH(STRETCH)) dut (.clk(clk), .rst_n(rst_n), .test(test), .pulse(pulse));

    // ---- output sampler -----------------------------------------------------
    // Reset is asserted at time zero as at power-up, so every sample from
    // 0.1 ns onwards must be known.
    initial begin
        #0.1;
        forever begin
            samples++;
            if ($isunknown(pulse)) begin
                unknown++;
                if (unknown <= MAX_REPORTS)
                    $display("UNKNOWN %0.1f ns: pulse %b, rst_n %b, test %b", $realtime, pulse, rst_n, test);
            end
            #1;
        end
    end

    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
        #2;
    endtask

    // ---- stimulus -----------------------------------------------------------
    // The clock and test are unknown until the clock starts, and test stays
    // unknown through reset. Reset falls from unknown after #0, once the
    // register processes wait on its edge.
    initial begin
        #100 clk = 1'b0;
        forever #10 clk = ~clk;
    end

    initial begin
        // power-up reset
        #0 rst_n = 1'b0;
        #300;
        clocks(10);
        test  = 1'b0;
        rst_n = 1'b1;
        clocks(STRETCH + 300);
        test = 1'b1;
        clocks(300);

        // reset between edges, test unknown until release
        @(posedge clk);
        #3 rst_n = 1'b0;
        test = 1'bx;
        clocks(10);
        test  = 1'b1;
        rst_n = 1'b1;
        clocks(STRETCH + 300);

        $display("reset done: %0d samples, %0d unknown outputs", samples, unknown);
        $finish;
    end

endmodule
