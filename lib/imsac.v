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
        (A +=> COUT) = (0.245152, 0.318163);
        (B +=> COUT) = (0.245445, 0.333152);
        (CIN +=> COUT) = (0.228309, 0.292269);
        if (!B & !CIN) (A +=> SUM) = (0.331871, 0.428687);
        if (!B & CIN) (A -=> SUM) = (0.520291, 0.462222);
        if (B & !CIN) (A -=> SUM) = (0.520291, 0.462222);
        if (B & CIN) (A +=> SUM) = (0.331871, 0.428687);
        if (!A & !CIN) (B +=> SUM) = (0.325637, 0.443077);
        if (!A & CIN) (B -=> SUM) = (0.537502, 0.461714);
        if (A & !CIN) (B -=> SUM) = (0.537502, 0.461714);
        if (A & CIN) (B +=> SUM) = (0.325637, 0.443077);
        if (!A & !B) (CIN +=> SUM) = (0.331486, 0.460815);
        if (!A & B) (CIN -=> SUM) = (0.483448, 0.420348);
        if (A & !B) (CIN -=> SUM) = (0.483448, 0.420348);
        if (A & B) (CIN +=> SUM) = (0.331486, 0.460815);
`else  // tt_025C_1v80
        (A +=> COUT) = (0.16673, 0.231957);
        (B +=> COUT) = (0.163842, 0.242052);
        (CIN +=> COUT) = (0.157134, 0.213677);
        if (!B & !CIN) (A +=> SUM) = (0.2017, 0.30042);
        if (!B & CIN) (A -=> SUM) = (0.352916, 0.30912);
        if (B & !CIN) (A -=> SUM) = (0.352916, 0.30912);
        if (B & CIN) (A +=> SUM) = (0.2017, 0.30042);
        if (!A & !CIN) (B +=> SUM) = (0.19496, 0.313577);
        if (!A & CIN) (B -=> SUM) = (0.364347, 0.305822);
        if (A & !CIN) (B -=> SUM) = (0.364347, 0.305822);
        if (A & CIN) (B +=> SUM) = (0.19496, 0.313577);
        if (!A & !B) (CIN +=> SUM) = (0.19414, 0.323471);
        if (!A & B) (CIN -=> SUM) = (0.323404, 0.281971);
        if (A & !B) (CIN -=> SUM) = (0.323404, 0.281971);
        if (A & B) (CIN +=> SUM) = (0.19414, 0.323471);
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
        (A +=> COUT) = (0.609349, 0.686156);
        (B +=> COUT) = (0.557107, 0.514291);
        (CIN +=> COUT) = (0.275525, 0.331043);
        if (!B & !CIN) (A +=> SUM) = (0.579631, 0.680169);
        if (!B & CIN) (A -=> SUM) = (0.608437, 0.540255);
        if (B & !CIN) (A -=> SUM) = (0.608437, 0.540255);
        if (B & CIN) (A +=> SUM) = (0.579631, 0.680169);
        if (!A & !CIN) (B +=> SUM) = (0.526268, 0.441702);
        if (!A & CIN) (B -=> SUM) = (0.502905, 0.59364);
        if (A & !CIN) (B -=> SUM) = (0.502905, 0.59364);
        if (A & CIN) (B +=> SUM) = (0.526268, 0.441702);
        if (!A & !B) (CIN +=> SUM) = (0.270889, 0.319612);
        if (!A & B) (CIN -=> SUM) = (0.150448, 0.149678);
        if (A & !B) (CIN -=> SUM) = (0.150448, 0.149678);
        if (A & B) (CIN +=> SUM) = (0.270889, 0.319612);
`else  // tt_025C_1v80
        (A +=> COUT) = (0.377588, 0.427316);
        (B +=> COUT) = (0.346845, 0.349259);
        (CIN +=> COUT) = (0.179221, 0.228688);
        if (!B & !CIN) (A +=> SUM) = (0.364547, 0.454468);
        if (!B & CIN) (A -=> SUM) = (0.410604, 0.338891);
        if (B & !CIN) (A -=> SUM) = (0.410604, 0.338891);
        if (B & CIN) (A +=> SUM) = (0.364547, 0.454468);
        if (!A & !CIN) (B +=> SUM) = (0.33726, 0.302871);
        if (!A & CIN) (B -=> SUM) = (0.341126, 0.377539);
        if (A & !CIN) (B -=> SUM) = (0.341126, 0.377539);
        if (A & CIN) (B +=> SUM) = (0.33726, 0.302871);
        if (!A & !B) (CIN +=> SUM) = (0.176765, 0.22004);
        if (!A & B) (CIN -=> SUM) = (0.112479, 0.105924);
        if (A & !B) (CIN -=> SUM) = (0.112479, 0.105924);
        if (A & B) (CIN +=> SUM) = (0.176765, 0.22004);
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
        (A +=> COUT) = (0.20987, 0.181817);
        (B +=> COUT) = (0.21539, 0.192965);
        if (!B) (A +=> SUM) = (0.192212, 0.25069);
        if (B) (A -=> SUM) = (0.301709, 0.279635);
        if (!A) (B +=> SUM) = (0.206467, 0.266028);
        if (A) (B -=> SUM) = (0.29907, 0.285327);
`else  // tt_025C_1v80
        (A +=> COUT) = (0.146559, 0.140207);
        (B +=> COUT) = (0.146369, 0.148949);
        if (!B) (A +=> SUM) = (0.130443, 0.185656);
        if (B) (A -=> SUM) = (0.21775, 0.19027);
        if (!A) (B +=> SUM) = (0.139342, 0.195825);
        if (A) (B -=> SUM) = (0.218909, 0.190364);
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
        (A -=> Y) = (0.0876548, 0.0753072);
`else  // tt_025C_1v80
        (A -=> Y) = (0.0733475, 0.0520306);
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
