`timescale 1ns / 1ps

module fuse_latch #(
    parameter real DELAY = 2.0  // strobe rising to q
) (
    input  logic       strobe,
    input  logic [7:0] s,
    input  logic [7:0] fuses,
    output logic       q
);

    initial q = 1'bx;

    // Without exactly one select the bitline is not one fuse's, so q is unknown.
    always @(posedge strobe)
        q <= #DELAY s != 8'h00 && (s & (s - 8'h01)) == 8'h00 ? |(s & fuses) : 1'bx;

endmodule
