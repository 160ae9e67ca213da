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
        (A +=> COUT) = (0.327799, 0.414028);
        (B +=> COUT) = (0.331592, 0.434228);
        (CIN +=> COUT) = (0.303917, 0.381436);
        if (!B & !CIN) (A +=> SUM) = (0.338465, 0.43497);
        if (!B & CIN) (A -=> SUM) = (0.601624, 0.534112);
        if (B & !CIN) (A -=> SUM) = (0.601624, 0.534112);
        if (B & CIN) (A +=> SUM) = (0.338465, 0.43497);
        if (!A & !CIN) (B +=> SUM) = (0.330314, 0.446479);
        if (!A & CIN) (B -=> SUM) = (0.623835, 0.537564);
        if (A & !CIN) (B -=> SUM) = (0.623835, 0.537564);
        if (A & CIN) (B +=> SUM) = (0.330314, 0.446479);
        if (!A & !B) (CIN +=> SUM) = (0.336797, 0.465135);
        if (!A & B) (CIN -=> SUM) = (0.551973, 0.482705);
        if (A & !B) (CIN -=> SUM) = (0.551973, 0.482705);
        if (A & B) (CIN +=> SUM) = (0.336797, 0.465135);
`else  // tt_025C_1v80
        (A +=> COUT) = (0.206568, 0.285843);
        (B +=> COUT) = (0.204655, 0.297773);
        (CIN +=> COUT) = (0.193982, 0.263265);
        if (!B & !CIN) (A +=> SUM) = (0.206216, 0.296835);
        if (!B & CIN) (A -=> SUM) = (0.402135, 0.336466);
        if (B & !CIN) (A -=> SUM) = (0.402135, 0.336466);
        if (B & CIN) (A +=> SUM) = (0.206216, 0.296835);
        if (!A & !CIN) (B +=> SUM) = (0.198395, 0.30801);
        if (!A & CIN) (B -=> SUM) = (0.415297, 0.334049);
        if (A & !CIN) (B -=> SUM) = (0.415297, 0.334049);
        if (A & CIN) (B +=> SUM) = (0.198395, 0.30801);
        if (!A & !B) (CIN +=> SUM) = (0.197925, 0.318805);
        if (!A & B) (CIN -=> SUM) = (0.364367, 0.302945);
        if (A & !B) (CIN -=> SUM) = (0.364367, 0.302945);
        if (A & B) (CIN +=> SUM) = (0.197925, 0.318805);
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
        (A +=> COUT) = (0.623338, 0.704642);
        (B +=> COUT) = (0.570823, 0.529629);
        (CIN +=> COUT) = (0.284281, 0.343726);
        if (!B & !CIN) (A +=> SUM) = (0.594341, 0.689868);
        if (!B & CIN) (A -=> SUM) = (0.616786, 0.555338);
        if (B & !CIN) (A -=> SUM) = (0.616786, 0.555338);
        if (B & CIN) (A +=> SUM) = (0.594341, 0.689868);
        if (!A & !CIN) (B +=> SUM) = (0.540674, 0.458353);
        if (!A & CIN) (B -=> SUM) = (0.518085, 0.609249);
        if (A & !CIN) (B -=> SUM) = (0.518085, 0.609249);
        if (A & CIN) (B +=> SUM) = (0.540674, 0.458353);
        if (!A & !B) (CIN +=> SUM) = (0.283944, 0.336916);
        if (!A & B) (CIN -=> SUM) = (0.164674, 0.165702);
        if (A & !B) (CIN -=> SUM) = (0.164674, 0.165702);
        if (A & B) (CIN +=> SUM) = (0.283944, 0.336916);
`else  // tt_025C_1v80
        (A +=> COUT) = (0.38589, 0.433416);
        (B +=> COUT) = (0.355038, 0.354015);
        (CIN +=> COUT) = (0.184741, 0.232074);
        if (!B & !CIN) (A +=> SUM) = (0.373597, 0.456038);
        if (!B & CIN) (A -=> SUM) = (0.414291, 0.342926);
        if (B & !CIN) (A -=> SUM) = (0.414291, 0.342926);
        if (B & CIN) (A +=> SUM) = (0.373597, 0.456038);
        if (!A & !CIN) (B +=> SUM) = (0.345928, 0.308266);
        if (!A & CIN) (B -=> SUM) = (0.350466, 0.383968);
        if (A & !CIN) (B -=> SUM) = (0.350466, 0.383968);
        if (A & CIN) (B +=> SUM) = (0.345928, 0.308266);
        if (!A & !B) (CIN +=> SUM) = (0.184828, 0.226244);
        if (!A & B) (CIN -=> SUM) = (0.122087, 0.113979);
        if (A & !B) (CIN -=> SUM) = (0.122087, 0.113979);
        if (A & B) (CIN +=> SUM) = (0.184828, 0.226244);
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
        (A +=> COUT) = (0.269884, 0.224049);
        (B +=> COUT) = (0.279179, 0.236438);
        if (!B) (A +=> SUM) = (0.246235, 0.309568);
        if (B) (A -=> SUM) = (0.377133, 0.356844);
        if (!A) (B +=> SUM) = (0.262114, 0.325062);
        if (A) (B -=> SUM) = (0.372508, 0.366362);
`else  // tt_025C_1v80
        (A +=> COUT) = (0.175289, 0.162404);
        (B +=> COUT) = (0.175669, 0.171726);
        if (!B) (A +=> SUM) = (0.155639, 0.21735);
        if (B) (A -=> SUM) = (0.256211, 0.225021);
        if (!A) (B +=> SUM) = (0.164618, 0.226518);
        if (A) (B -=> SUM) = (0.256736, 0.225677);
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
        (A -=> Y) = (0.0876109, 0.0752729);
`else  // tt_025C_1v80
        (A -=> Y) = (0.0733127, 0.0520039);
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
