// Test input for tests/sim.test.tcl, written for it: a model of imsac__inv_1
// whose output is x at every input, so flow/sim/expect.tcl must fail. The
// adders' models are right, so that inv_1's x is the first the bench meets.
`timescale 1ns / 1ps
module imsac__fa_mirror_1 (A, B, CIN, VGND, VNB, VPB, VPWR, COUT, SUM);
    input wire A;
    input wire B;
    input wire CIN;
    input wire VGND;
    input wire VNB;
    input wire VPB;
    input wire VPWR;
    output wire COUT;
    output wire SUM;
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
    assign SUM = A ^ B ^ CIN;
endmodule
module imsac__fa_tg_1 (A, B, CIN, VGND, VNB, VPB, VPWR, COUT, SUM);
    input wire A;
    input wire B;
    input wire CIN;
    input wire VGND;
    input wire VNB;
    input wire VPB;
    input wire VPWR;
    output wire COUT;
    output wire SUM;
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
    assign SUM = A ^ B ^ CIN;
endmodule
module imsac__ha_1 (A, B, VGND, VNB, VPB, VPWR, COUT, SUM);
    input wire A;
    input wire B;
    input wire VGND;
    input wire VNB;
    input wire VPB;
    input wire VPWR;
    output wire COUT;
    output wire SUM;
    assign COUT = A & B;
    assign SUM = A ^ B;
endmodule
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
