// Test input for tests/sim.test.tcl, written for it: a model of imsac__inv_1
// whose output is x at every input, so flow/sim/expect.tcl must fail.
`timescale 1ns / 1ps
module imsac__inv_1 (A, VGND, VNB, VPB, VPWR, Y);
    input wire A;
    input wire VGND;
    input wire VNB;
    input wire VPB;
    input wire VPWR;
    output wire Y;
    assign Y = 1'bx;
endmodule
module imsac__tap (VGND, VNB, VPB, VPWR);
    input wire VGND;
    input wire VNB;
    input wire VPB;
    input wire VPWR;
endmodule
