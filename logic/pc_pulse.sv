// -----------------------------------------------------------------------------
// pc_pulse.sv              duty-cycle pulse generator for the divider
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module pc_pulse #(
    parameter int STRETCH = 7500
) (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    output logic pulse
);

    localparam int WIDTH = $clog2(STRETCH + 1);

    logic [1:0]       test_sync;
    logic [WIDTH-1:0] stretch;
    logic             running;
    logic [7:0]       count;
    logic             wrap;

    // ---- test synchroniser --------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) test_sync <= 2'b00;
        else        test_sync <= {test_sync[0], test};

    // ---- reset stretch ------------------------------------------------------
    // Counting up from zero, the first value that holds every set bit of
    // STRETCH is STRETCH itself, so only those bits are compared. The enables
    // are added into the sums, so an unknown count reaches the pulse in
    // simulation instead of reading as low.
    assign running = &(stretch | ~WIDTH'(STRETCH));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) stretch <= '0;
        else        stretch <= stretch + !running;

    // ---- period counter -----------------------------------------------------
    // The counter runs free once the stretch ends, and test only selects which
    // bits end a period, so a mode change shortens or stretches one period and
    // never adds a pulse.
    assign wrap = test_sync[1] ? &count[3:0] : &count;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) count <= 8'd0;
        else        count <= count + running;

    // ---- pulse register -----------------------------------------------------
    // High through reset and the stretch, so the divider passes its whole
    // current while the operating point is found.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) pulse <= 1'b1;
        else        pulse <= wrap | !running;

endmodule
