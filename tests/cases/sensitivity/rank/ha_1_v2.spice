* Written for tests/sensitivity_rank.test.tcl: the coupling capacitors of
* imsac__ha_1_v2 that its W score reads (no devices; report.tcl reads only
* the capacitors). C0 and C1 both lie between nab and xn; C3 is to the
* substrate.
.subckt imsac__ha_1_v2 A B VGND VNB VPB VPWR COUT SUM
C0 nab xn 0.25f
C1 xn nab 0.05f
C2 B nab 0.4f
C3 VNB xn 0.3f
C4 A B 2f
C5 VPB xn 0.5f
.ends
