# Comparison with the kit's cells

Run: `make compare` (which wrote the tables below from
`build/compare/table.md`) in the tree at commit c100aac (issue 21:
imsac__inv_1's A contact moved to x 0.32 um; only the imsac__inv_1 row
changed, by at most 0.0001 ns, 0.005 fJ and 0.001 fF), on the runs that
`make signoff-inputs` made first; it printed "PASS compare: 15 cells
tabulated, each against the sky130hs cell". The other rows are as at
e36b93f (issue 14: the cells redrawn with output stages at imsac__inv_1's
widths and the sizing's picks), whose sources they were made from again.

Every cell, the kit's hd cells from the kit's GDS and the hs cells from the
sky130hs platform's GDS, read where they lie, was extracted by the
re-simulation's Magic extraction (coupling kept) and ran the same bench of
its base (`cells/inv_1/dcell.sp`, `cells/ha_1/dcell.sp`,
`cells/fa_mirror_1/dcell.sp`; fa_tg_1 names fa_mirror_1's bench, same
ports and logic), ports connected by name. Since issue 13 each input edge
of the bench runs in an instance of its own from the DC operating point;
D_cell of fa_mirror_1, ha_1 and the kit's adders rose by up to 6.7 ps
against the benches whose falling edge followed the rising one by 10 ns.
The fa_1 cells of both kit libraries are the counterparts of both full
adders, so their rows stand in the fa_mirror_1 and the fa_tg_1 table;
`flow/compare/check.tcl` reads each table apart and checks both rows.

What each figure is (printed by `flow/compare/table.tcl`):

Each figure, then in brackets its ratio to the sky130hs cell. Input transition 0.1225 ns; loads 0.002924 0.0171 pF.
D_cell: the largest delay of any output edge that any input edge causes (ns). Energy: the energy drawn from VPWR per output transition, all that the bench draws from the supply of VPWR and VPB from 0.5 ns to 5 ns (every input edge in every side state at both loads, each edge in an instance of its own from the DC operating point, at 1 ns; leakage and the loads' charge included; the held-high inputs on a source of their own, not counted) over the output transitions in that time (fJ). Input cap: the largest charge into an input over its rising edge over the supply, over every input, side state and load (fF). Area: imsac sites x site width x row height; the kit's cells their LEF SIZE (um2).
Devices: hd's cells use pfet_01v8_hvt, hs's cells nfet_01v8_lvt; imsac may use only nfet_01v8 and pfet_01v8. The models column lists each extracted netlist's devices.

## inv_1

| cell | models | area um2 | D_cell tt_025C_1v80, 0.002924 pF (ns) | D_cell tt_025C_1v80, 0.0171 pF (ns) | D_cell ss_100C_1v60, 0.002924 pF (ns) | D_cell ss_100C_1v60, 0.0171 pF (ns) | energy tt_025C_1v80 (fJ) | energy ss_100C_1v60 (fJ) | input cap tt_025C_1v80 (fF) | input cap ss_100C_1v60 (fF) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| imsac__inv_1 | nfet_01v8, pfet_01v8 | 4.7952 (1.000) | 0.0734 (1.047) | 0.1594 (1.098) | 0.0877 (1.057) | 0.1941 (1.109) | 19.204 (0.976) | 15.336 (0.981) | 2.523 (0.866) | 2.481 (0.863) |
| sky130_fd_sc_hd__inv_1 | nfet_01v8, pfet_01v8_hvt | 3.7536 (0.783) | 0.0940 (1.341) | 0.2001 (1.378) | 0.1143 (1.379) | 0.2602 (1.487) | 19.164 (0.974) | 15.340 (0.982) | 2.423 (0.832) | 2.372 (0.825) |
| sky130_fd_sc_hs__inv_1 | nfet_01v8_lvt, pfet_01v8 | 4.7952 (1.000) | 0.0701 (1.000) | 0.1452 (1.000) | 0.0829 (1.000) | 0.1750 (1.000) | 19.685 (1.000) | 15.629 (1.000) | 2.913 (1.000) | 2.873 (1.000) |

## ha_1

| cell | models | area um2 | D_cell tt_025C_1v80, 0.002924 pF (ns) | D_cell tt_025C_1v80, 0.0171 pF (ns) | D_cell ss_100C_1v60, 0.002924 pF (ns) | D_cell ss_100C_1v60, 0.0171 pF (ns) | energy tt_025C_1v80 (fJ) | energy ss_100C_1v60 (fJ) | input cap tt_025C_1v80 (fF) | input cap ss_100C_1v60 (fF) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| imsac__ha_1_v1 | nfet_01v8, pfet_01v8 | 15.9840 (1.000) | 0.2189 (1.152) | 0.3026 (1.161) | 0.3017 (1.158) | 0.4119 (1.169) | 31.885 (1.047) | 25.619 (1.050) | 5.504 (1.152) | 5.433 (1.154) |
| imsac__ha_1_v2 | nfet_01v8, pfet_01v8 | 15.9840 (1.000) | 0.2228 (1.172) | 0.3064 (1.175) | 0.3070 (1.179) | 0.4172 (1.184) | 32.144 (1.055) | 25.826 (1.058) | 5.521 (1.156) | 5.449 (1.157) |
| sky130_fd_sc_hd__ha_1 | nfet_01v8, pfet_01v8_hvt | 12.5120 (0.783) | 0.3222 (1.695) | 0.4252 (1.631) | 0.5210 (2.000) | 0.6523 (1.851) | 27.372 (0.899) | 21.795 (0.893) | 3.389 (0.710) | 3.300 (0.701) |
| sky130_fd_sc_hs__ha_1 | nfet_01v8_lvt, pfet_01v8 | 15.9840 (1.000) | 0.1900 (1.000) | 0.2607 (1.000) | 0.2605 (1.000) | 0.3524 (1.000) | 30.457 (1.000) | 24.410 (1.000) | 4.777 (1.000) | 4.708 (1.000) |

## fa_mirror_1

| cell | models | area um2 | D_cell tt_025C_1v80, 0.002924 pF (ns) | D_cell tt_025C_1v80, 0.0171 pF (ns) | D_cell ss_100C_1v60, 0.002924 pF (ns) | D_cell ss_100C_1v60, 0.0171 pF (ns) | energy tt_025C_1v80 (fJ) | energy ss_100C_1v60 (fJ) | input cap tt_025C_1v80 (fF) | input cap ss_100C_1v60 (fF) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| imsac__fa_mirror_1_v1 | nfet_01v8, pfet_01v8 | 25.5744 (0.889) | 0.3643 (1.236) | 0.4486 (1.229) | 0.5375 (1.294) | 0.6515 (1.285) | 32.447 (0.948) | 26.057 (0.946) | 9.535 (0.931) | 9.450 (0.935) |
| imsac__fa_mirror_1_v2 | nfet_01v8, pfet_01v8 | 25.5744 (0.889) | 0.3647 (1.237) | 0.4491 (1.230) | 0.5382 (1.296) | 0.6524 (1.286) | 32.426 (0.947) | 26.039 (0.946) | 9.488 (0.927) | 9.402 (0.930) |
| sky130_fd_sc_hd__fa_1 | nfet_01v8, pfet_01v8_hvt | 20.0192 (0.696) | 0.6147 (2.086) | 0.7140 (1.956) | 1.0574 (2.545) | 1.1958 (2.358) | 29.911 (0.874) | 23.777 (0.864) | 7.595 (0.742) | 7.421 (0.734) |
| sky130_fd_sc_hs__fa_1 | nfet_01v8_lvt, pfet_01v8 | 28.7712 (1.000) | 0.2947 (1.000) | 0.3650 (1.000) | 0.4154 (1.000) | 0.5071 (1.000) | 34.239 (1.000) | 27.530 (1.000) | 10.238 (1.000) | 10.108 (1.000) |

## fa_tg_1

| cell | models | area um2 | D_cell tt_025C_1v80, 0.002924 pF (ns) | D_cell tt_025C_1v80, 0.0171 pF (ns) | D_cell ss_100C_1v60, 0.002924 pF (ns) | D_cell ss_100C_1v60, 0.0171 pF (ns) | energy tt_025C_1v80 (fJ) | energy ss_100C_1v60 (fJ) | input cap tt_025C_1v80 (fF) | input cap ss_100C_1v60 (fF) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| imsac__fa_tg_1_v1 | nfet_01v8, pfet_01v8 | 31.9680 (1.111) | 0.4545 (1.542) | 0.5103 (1.398) | 0.6862 (1.652) | 0.7922 (1.562) | 37.829 (1.105) | 30.145 (1.095) | 14.238 (1.391) | 14.341 (1.419) |
| imsac__fa_tg_1_v2 | nfet_01v8, pfet_01v8 | 31.9680 (1.111) | 0.4594 (1.559) | 0.5153 (1.412) | 0.6882 (1.657) | 0.7915 (1.561) | 38.042 (1.111) | 30.309 (1.101) | 14.413 (1.408) | 14.515 (1.436) |
| sky130_fd_sc_hd__fa_1 | nfet_01v8, pfet_01v8_hvt | 20.0192 (0.696) | 0.6147 (2.086) | 0.7140 (1.956) | 1.0574 (2.545) | 1.1958 (2.358) | 29.911 (0.874) | 23.777 (0.864) | 7.595 (0.742) | 7.421 (0.734) |
| sky130_fd_sc_hs__fa_1 | nfet_01v8_lvt, pfet_01v8 | 28.7712 (1.000) | 0.2947 (1.000) | 0.3650 (1.000) | 0.4154 (1.000) | 0.5071 (1.000) | 34.239 (1.000) | 27.530 (1.000) | 10.238 (1.000) | 10.108 (1.000) |
