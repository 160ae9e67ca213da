// Test netlist for the Liberty limit tests (tests/liberty_limits.test.tcl):
// one imsac__inv_1 driving the inputs of five imsac__inv_1.
module fanout5 (a, y1, y2, y3, y4, y5);
    input a;
    output y1, y2, y3, y4, y5;
    wire n;
    imsac__inv_1 driver (.A(a), .Y(n));
    imsac__inv_1 load1 (.A(n), .Y(y1));
    imsac__inv_1 load2 (.A(n), .Y(y2));
    imsac__inv_1 load3 (.A(n), .Y(y3));
    imsac__inv_1 load4 (.A(n), .Y(y4));
    imsac__inv_1 load5 (.A(n), .Y(y5));
endmodule
