// -----------------------------------------------------------------------------
// pc_pulse_cosim.sv        pc_pulse with vector ports for d_cosim
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module pc_pulse_cosim #(
    parameter int STRETCH = 7500
) (
    input  logic [2:0] drive,
    output logic [0:0] pulse
);

    // drive[2] is the first node of the d_cosim input vector
    pc_pulse #(.STRETCH(STRETCH)) core (
        .clk   (drive[2]),
        .rst_n (drive[1]),
        .test  (drive[0]),
        .pulse (pulse[0])
    );

endmodule
