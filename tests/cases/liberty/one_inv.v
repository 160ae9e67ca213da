// Test netlist for the Liberty limit tests (tests/liberty_limits.test.tcl):
// one imsac__inv_1 from an input port to an output port.
module one_inv (a, y);
    input a;
    output y;
    imsac__inv_1 driver (.A(a), .Y(y));
endmodule
