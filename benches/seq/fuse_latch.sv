`timescale 1ns / 1ps

module fuse_latch #(
    parameter real DELAY = 2.0,  // strobe rising to q
    parameter int  FUSES = 8
) (
    input  logic             strobe,
    input  logic [FUSES-1:0] s,
    input  logic [FUSES-1:0] fuses,
    output logic             q
);

    initial q = 1'bx;

    // Without exactly one select the bitline is not one fuse's, so q is unknown.
    always @(posedge strobe)
        q <= #DELAY s != '0 && (s & (s - 1'b1)) == '0 ? |(s & fuses) : 1'bx;

endmodule
