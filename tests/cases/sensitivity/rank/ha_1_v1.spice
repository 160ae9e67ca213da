* Written for tests/sensitivity_rank.test.tcl: the coupling capacitors of
* imsac__ha_1_v1 that its W score reads (no devices; report.tcl reads only
* the capacitors). C4 is to the substrate and C5 is 0: neither is a coupling.
.subckt imsac__ha_1_v1 A B VGND VNB VPB VPWR COUT SUM
C0 nab xn 0.5f
C1 B nab 0.2f
C2 A B 1f
C3 VPWR xn 0.3f
C4 nab VNB 0.4f
C5 SUM COUT 0
C6 VPB xn 0.6f
C7 A VPWR 0.1f
.ends
