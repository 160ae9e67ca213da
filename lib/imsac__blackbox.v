// imsac: blackbox modules of the imsac cells (ports only, no logic).
// Written by flow/verilog/blackbox.tcl from the cell definitions.
// Ports follow each cell's subcircuit line; the supply and well pins
// are ports only when USE_POWER_PINS is defined. The behavioural
// models with specify delays are in imsac.v.

`default_nettype none

(* blackbox *)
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
`endif
endmodule

(* blackbox *)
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
`endif
endmodule

(* blackbox *)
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
`endif
endmodule

(* blackbox *)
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
`endif
endmodule

(* blackbox *)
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
`endif
endmodule

`default_nettype wire
