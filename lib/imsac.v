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
// Icarus applies them with -gspecify.

`timescale 1ns / 1ps
`default_nettype none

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
        (A -=> Y) = (0.0876221, 0.0752919);
`else  // tt_025C_1v80
        (A -=> Y) = (0.0733229, 0.0520206);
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
