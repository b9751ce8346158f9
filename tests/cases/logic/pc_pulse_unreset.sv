// -----------------------------------------------------------------------------
// pc_pulse_unreset.sv      pc_pulse with no reset on its pulse register
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module pc_pulse (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    output logic pulse
);

    logic [1:0] test_sync;
    logic [7:0] count;
    logic       wrap;

    // ---- test synchroniser --------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) test_sync <= 2'b00;
        else        test_sync <= {test_sync[0], test};

    // ---- period counter -----------------------------------------------------
    assign wrap = test_sync[1] ? &count[3:0] : &count;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) count <= 8'd0;
        else        count <= count + 8'd1;

    // ---- pulse register -----------------------------------------------------
    always_ff @(posedge clk)
        pulse <= wrap;

endmodule
