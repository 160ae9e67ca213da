// imsac: Verilog models of the imsac cells.
// Written by flow/verilog/write.tcl from the cell definitions and the
// Liberty files imsac__tt_025C_1v80.lib, imsac__ss_100C_1v60.lib.
// Ports follow each cell's subcircuit line. The supply and well pins are
// ports only when USE_POWER_PINS is defined, supply nets otherwise; the
// logic does not depend on them.
// Specify delays: (input => output) = (rise, fall), the Liberty's
// cell_rise and cell_fall at input transition 0.1225 ns and output
// load 0.002924 pF, at one corner: tt_025C_1v80 unless one of
// IMSAC_CORNER_ss_100C_1v60 is defined.
// An output whose sense depends on the other inputs has one path for
// each state of them in which it follows the input, `if (state)`, with
// the delays of the Liberty's timing group of the sense it has there.
// Icarus applies them with -gspecify.

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module imsac__fa_mirror_1 (
`ifdef USE_POWER_PINS
    A, B, CIN, VGND, VNB, VPB, VPWR, COUT, SUM
`else
    A, B, CIN, COUT, SUM
`endif
);
    input wire A;
    input wire B;
    input wire CIN;
    output wire COUT;
    output wire SUM;
`ifdef USE_POWER_PINS
    input wire VGND;
    input wire VNB;
    input wire VPB;
    input wire VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign COUT = ((A & B) | (A & CIN) | (B & CIN));
    assign SUM = (A ^ B ^ CIN);
    specify
        // (input => output) = (cell_rise, cell_fall) of the corner
`ifdef IMSAC_CORNER_ss_100C_1v60
        (A +=> COUT) = (0.327801, 0.414527);
        (B +=> COUT) = (0.331621, 0.433162);
        (CIN +=> COUT) = (0.303918, 0.38142);
        if (!B & !CIN) (A +=> SUM) = (0.338473, 0.434947);
        if (!B & CIN) (A -=> SUM) = (0.58818, 0.534122);
        if (B & !CIN) (A -=> SUM) = (0.58818, 0.534122);
        if (B & CIN) (A +=> SUM) = (0.338473, 0.434947);
        if (!A & !CIN) (B +=> SUM) = (0.330331, 0.444117);
        if (!A & CIN) (B -=> SUM) = (0.620162, 0.537585);
        if (A & !CIN) (B -=> SUM) = (0.620162, 0.537585);
        if (A & CIN) (B +=> SUM) = (0.330331, 0.444117);
        if (!A & !B) (CIN +=> SUM) = (0.336833, 0.460198);
        if (!A & B) (CIN -=> SUM) = (0.550188, 0.48269);
        if (A & !B) (CIN -=> SUM) = (0.550188, 0.48269);
        if (A & B) (CIN +=> SUM) = (0.336833, 0.460198);
`else  // tt_025C_1v80
        (A +=> COUT) = (0.206607, 0.286168);
        (B +=> COUT) = (0.204721, 0.296678);
        (CIN +=> COUT) = (0.194027, 0.263233);
        if (!B & !CIN) (A +=> SUM) = (0.20626, 0.296809);
        if (!B & CIN) (A -=> SUM) = (0.394268, 0.336483);
        if (B & !CIN) (A -=> SUM) = (0.394268, 0.336483);
        if (B & CIN) (A +=> SUM) = (0.20626, 0.296809);
        if (!A & !CIN) (B +=> SUM) = (0.198453, 0.304535);
        if (!A & CIN) (B -=> SUM) = (0.412758, 0.334086);
        if (A & !CIN) (B -=> SUM) = (0.412758, 0.334086);
        if (A & CIN) (B +=> SUM) = (0.198453, 0.304535);
        if (!A & !B) (CIN +=> SUM) = (0.197999, 0.314342);
        if (!A & B) (CIN -=> SUM) = (0.362811, 0.30298);
        if (A & !B) (CIN -=> SUM) = (0.362811, 0.30298);
        if (A & B) (CIN +=> SUM) = (0.197999, 0.314342);
`endif
    endspecify
endmodule
`endcelldefine

`celldefine
module imsac__fa_tg_1 (
`ifdef USE_POWER_PINS
    A, B, CIN, VGND, VNB, VPB, VPWR, COUT, SUM
`else
    A, B, CIN, COUT, SUM
`endif
);
    input wire A;
    input wire B;
    input wire CIN;
    output wire COUT;
    output wire SUM;
`ifdef USE_POWER_PINS
    input wire VGND;
    input wire VNB;
    input wire VPB;
    input wire VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign COUT = ((A & B) | (A & CIN) | (B & CIN));
    assign SUM = (A ^ B ^ CIN);
    specify
        // (input => output) = (cell_rise, cell_fall) of the corner
`ifdef IMSAC_CORNER_ss_100C_1v60
        (A +=> COUT) = (0.623365, 0.704593);
        (B +=> COUT) = (0.570849, 0.529629);
        (CIN +=> COUT) = (0.284292, 0.343691);
        if (!B & !CIN) (A +=> SUM) = (0.594378, 0.689889);
        if (!B & CIN) (A -=> SUM) = (0.616797, 0.555324);
        if (B & !CIN) (A -=> SUM) = (0.616797, 0.555324);
        if (B & CIN) (A +=> SUM) = (0.594378, 0.689889);
        if (!A & !CIN) (B +=> SUM) = (0.54071, 0.458364);
        if (!A & CIN) (B -=> SUM) = (0.51815, 0.60927);
        if (A & !CIN) (B -=> SUM) = (0.51815, 0.60927);
        if (A & CIN) (B +=> SUM) = (0.54071, 0.458364);
        if (!A & !B) (CIN +=> SUM) = (0.283958, 0.336877);
        if (!A & B) (CIN -=> SUM) = (0.164668, 0.165674);
        if (A & !B) (CIN -=> SUM) = (0.164668, 0.165674);
        if (A & B) (CIN +=> SUM) = (0.283958, 0.336877);
`else  // tt_025C_1v80
        (A +=> COUT) = (0.385982, 0.433307);
        (B +=> COUT) = (0.355151, 0.354061);
        (CIN +=> COUT) = (0.184804, 0.232034);
        if (!B & !CIN) (A +=> SUM) = (0.373692, 0.456095);
        if (!B & CIN) (A -=> SUM) = (0.414348, 0.342927);
        if (B & !CIN) (A -=> SUM) = (0.414348, 0.342927);
        if (B & CIN) (A +=> SUM) = (0.373692, 0.456095);
        if (!A & !CIN) (B +=> SUM) = (0.345996, 0.308304);
        if (!A & CIN) (B -=> SUM) = (0.350605, 0.384048);
        if (A & !CIN) (B -=> SUM) = (0.350605, 0.384048);
        if (A & CIN) (B +=> SUM) = (0.345996, 0.308304);
        if (!A & !B) (CIN +=> SUM) = (0.184898, 0.226192);
        if (!A & B) (CIN -=> SUM) = (0.122134, 0.113913);
        if (A & !B) (CIN -=> SUM) = (0.122134, 0.113913);
        if (A & B) (CIN +=> SUM) = (0.184898, 0.226192);
`endif
    endspecify
endmodule
`endcelldefine

`celldefine
module imsac__ha_1 (
`ifdef USE_POWER_PINS
    A, B, VGND, VNB, VPB, VPWR, COUT, SUM
`else
    A, B, COUT, SUM
`endif
);
    input wire A;
    input wire B;
    output wire COUT;
    output wire SUM;
`ifdef USE_POWER_PINS
    input wire VGND;
    input wire VNB;
    input wire VPB;
    input wire VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign COUT = (A & B);
    assign SUM = (A ^ B);
    specify
        // (input => output) = (cell_rise, cell_fall) of the corner
`ifdef IMSAC_CORNER_ss_100C_1v60
        (A +=> COUT) = (0.266739, 0.221755);
        (B +=> COUT) = (0.276768, 0.234568);
        if (!B) (A +=> SUM) = (0.248672, 0.312232);
        if (B) (A -=> SUM) = (0.377141, 0.359749);
        if (!A) (B +=> SUM) = (0.264311, 0.326578);
        if (A) (B -=> SUM) = (0.377028, 0.370011);
`else  // tt_025C_1v80
        (A +=> COUT) = (0.173592, 0.160885);
        (B +=> COUT) = (0.174377, 0.170549);
        if (!B) (A +=> SUM) = (0.156944, 0.218668);
        if (B) (A -=> SUM) = (0.256594, 0.227099);
        if (!A) (B +=> SUM) = (0.165858, 0.226744);
        if (A) (B -=> SUM) = (0.259363, 0.228192);
`endif
    endspecify
endmodule
`endcelldefine

`celldefine
module imsac__inv_1 (
`ifdef USE_POWER_PINS
    A, VGND, VNB, VPB, VPWR, Y
`else
    A, Y
`endif
);
    input wire A;
    output wire Y;
`ifdef USE_POWER_PINS
    input wire VGND;
    input wire VNB;
    input wire VPB;
    input wire VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~A;
    specify
        // (input => output) = (cell_rise, cell_fall) of the corner
`ifdef IMSAC_CORNER_ss_100C_1v60
        (A -=> Y) = (0.0875772, 0.0752301);
`else  // tt_025C_1v80
        (A -=> Y) = (0.0732746, 0.0519166);
`endif
    endspecify
endmodule
`endcelldefine

`celldefine
module imsac__tap (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`else
`endif
);
`ifdef USE_POWER_PINS
    input wire VGND;
    input wire VNB;
    input wire VPB;
    input wire VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`default_nettype wire
