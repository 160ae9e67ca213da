# Comparison with the kit's cells

Run: `make -j8 compare-check` (which makes `compare` first) at commit caf357a,
on this machine (8 cores): 3 min 11 s wall, from the extraction of the kit's six
cells to the check. `make compare` wrote the tables below (`build/compare/table.md`);
`make compare-check` printed "PASS compare-check: 198 figures and ratios of the
table within their limits". Every area matched the GDS boundary and every D_cell the check's
bench to 0.1 ps; the energy differed by at most 0.06 % and the input capacitance by at most 0.02 %.

What each figure is (printed by `flow/compare/table.tcl`):

Each figure, then in brackets its ratio to the sky130hs cell. Input transition 0.1225 ns; loads 0.002924 0.0171 pF.

D_cell: the largest delay of any output edge that any input edge causes (ns). Energy: the energy drawn from VPWR per output transition, all that the bench draws from the supply from 1.5 ns to 24 ns (every input edge in every side state at both loads, leakage and the loads' charge included) over the output transitions in that time (fJ). Input cap: the largest charge into an input over its rising edge over the supply, over every input, side state and load (fF). Area: imsac sites x site width x row height; the kit's cells their LEF SIZE (um2).

Devices: hd's cells use pfet_01v8_hvt, hs's cells nfet_01v8_lvt; imsac may use only nfet_01v8 and pfet_01v8. The models column lists each extracted netlist's devices.

### inv_1

| cell | models | area um2 | D_cell tt_025C_1v80, 0.002924 pF (ns) | D_cell tt_025C_1v80, 0.0171 pF (ns) | D_cell ss_100C_1v60, 0.002924 pF (ns) | D_cell ss_100C_1v60, 0.0171 pF (ns) | energy tt_025C_1v80 (fJ) | energy ss_100C_1v60 (fJ) | input cap tt_025C_1v80 (fF) | input cap ss_100C_1v60 (fF) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| imsac__inv_1 | nfet_01v8, pfet_01v8 | 4.7952 (1.000) | 0.0733 (1.047) | 0.1594 (1.098) | 0.0876 (1.057) | 0.1940 (1.108) | 19.200 (0.975) | 15.339 (0.981) | 2.522 (0.866) | 2.480 (0.863) |
| sky130_fd_sc_hd__inv_1 | nfet_01v8, pfet_01v8_hvt | 3.7536 (0.783) | 0.0940 (1.341) | 0.2001 (1.378) | 0.1143 (1.379) | 0.2602 (1.487) | 19.164 (0.973) | 15.340 (0.981) | 2.423 (0.832) | 2.372 (0.825) |
| sky130_fd_sc_hs__inv_1 | nfet_01v8_lvt, pfet_01v8 | 4.7952 (1.000) | 0.0701 (1.000) | 0.1452 (1.000) | 0.0829 (1.000) | 0.1750 (1.000) | 19.687 (1.000) | 15.636 (1.000) | 2.913 (1.000) | 2.873 (1.000) |

### ha_1

| cell | models | area um2 | D_cell tt_025C_1v80, 0.002924 pF (ns) | D_cell tt_025C_1v80, 0.0171 pF (ns) | D_cell ss_100C_1v60, 0.002924 pF (ns) | D_cell ss_100C_1v60, 0.0171 pF (ns) | energy tt_025C_1v80 (fJ) | energy ss_100C_1v60 (fJ) | input cap tt_025C_1v80 (fF) | input cap ss_100C_1v60 (fF) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| imsac__ha_1_v1 | nfet_01v8, pfet_01v8 | 17.5824 (1.100) | 0.2511 (1.328) | 0.3750 (1.444) | 0.3639 (1.416) | 0.5336 (1.530) | 27.939 (0.917) | 22.378 (0.915) | 4.267 (0.893) | 4.210 (0.894) |
| imsac__ha_1_v2 | nfet_01v8, pfet_01v8 | 17.5824 (1.100) | 0.2508 (1.327) | 0.3746 (1.442) | 0.3633 (1.414) | 0.5329 (1.528) | 27.890 (0.915) | 22.339 (0.914) | 4.270 (0.894) | 4.212 (0.894) |
| sky130_fd_sc_hd__ha_1 | nfet_01v8, pfet_01v8_hvt | 12.5120 (0.783) | 0.3222 (1.705) | 0.4252 (1.637) | 0.5165 (2.011) | 0.6523 (1.870) | 27.379 (0.899) | 21.800 (0.892) | 3.389 (0.709) | 3.301 (0.701) |
| sky130_fd_sc_hs__ha_1 | nfet_01v8_lvt, pfet_01v8 | 15.9840 (1.000) | 0.1890 (1.000) | 0.2597 (1.000) | 0.2569 (1.000) | 0.3488 (1.000) | 30.470 (1.000) | 24.449 (1.000) | 4.777 (1.000) | 4.711 (1.000) |

### fa_mirror_1

| cell | models | area um2 | D_cell tt_025C_1v80, 0.002924 pF (ns) | D_cell tt_025C_1v80, 0.0171 pF (ns) | D_cell ss_100C_1v60, 0.002924 pF (ns) | D_cell ss_100C_1v60, 0.0171 pF (ns) | energy tt_025C_1v80 (fJ) | energy ss_100C_1v60 (fJ) | input cap tt_025C_1v80 (fF) | input cap ss_100C_1v60 (fF) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| imsac__fa_mirror_1_v1 | nfet_01v8, pfet_01v8 | 27.1728 (0.944) | 0.4127 (1.410) | 0.5351 (1.472) | 0.6202 (1.500) | 0.7882 (1.560) | 30.012 (0.880) | 24.081 (0.876) | 8.399 (0.820) | 8.309 (0.822) |
| imsac__fa_mirror_1_v2 | nfet_01v8, pfet_01v8 | 27.1728 (0.944) | 0.4151 (1.418) | 0.5376 (1.479) | 0.6243 (1.510) | 0.7924 (1.569) | 30.013 (0.880) | 24.079 (0.876) | 8.311 (0.812) | 8.239 (0.815) |
| sky130_fd_sc_hd__fa_1 | nfet_01v8, pfet_01v8_hvt | 20.0192 (0.696) | 0.6115 (2.089) | 0.7109 (1.956) | 1.0508 (2.541) | 1.1891 (2.354) | 29.866 (0.876) | 23.752 (0.864) | 7.596 (0.742) | 7.423 (0.734) |
| sky130_fd_sc_hs__fa_1 | nfet_01v8_lvt, pfet_01v8 | 28.7712 (1.000) | 0.2927 (1.000) | 0.3634 (1.000) | 0.4135 (1.000) | 0.5052 (1.000) | 34.109 (1.000) | 27.484 (1.000) | 10.240 (1.000) | 10.111 (1.000) |

- Every cell was extracted by `char/resim_extract.tcl` (Magic, coupling kept),
  the kit's hd cells from the kit's GDS and the hs cells from the sky130hs
  platform's GDS, read where they lie. All ran the same bench of their base
  (`cells/inv_1/dcell.sp`, `cells/ha_1/dcell.sp`, `cells/fa_mirror_1/dcell.sp`), ports connected by
  name: the kit's fa_1 subcircuits list their ports as
  `VPB VNB VGND VPWR B COUT A CIN SUM` (hd) and `VNB VPB VPWR CIN VGND A B COUT SUM` (hs).
- fa_mirror_1 (v1, the library cell's layout): 0.94 of the hs fa_1's area and 1.36
  times the hd fa_1's; D_cell 1.41 to 1.56 times the hs cell's and 0.59 to 0.75
  times the hd cell's; 12 % less energy per output transition and 18 % less
  input capacitance than the hs cell.
- inv_1: the hs inv_1's area (3 sites); D_cell 1.05 to 1.11 times the hs cell's,
  0.75 to 0.80 times the hd cell's.
- ha_1 (v2, the library cell's layout): 1.10 times the hs ha_1's area and 1.41 times
  the hd ha_1's; D_cell 1.33 to 1.53 times the hs cell's and 0.78 to 0.88 times the
  hd cell's; 9 % less energy per output transition and 11 % less input capacitance
  than the hs cell.
- Not yet compared: fa_tg_1, which is not drawn yet (UNMET.md).

## The study table with the comparison columns

Run: `make -j8 study-compare` at commit caf357a, after the comparison above.
Each ratio is the variant's figure in the comparison table over the
counterpart's; D_cell in the study's own columns comes from the characterized
Liberty files.

| variant | sites | area um2 | area-optimal sites | meets it | D_cell tt_025C_1v80, 0.002924 pF (ns) | arc | D_cell tt_025C_1v80, 0.0171 pF (ns) | arc | D_cell ss_100C_1v60, 0.002924 pF (ns) | arc | D_cell ss_100C_1v60, 0.0171 pF (ns) | arc | area / hd | D_cell tt_025C_1v80, 0.0171 pF / hd | D_cell ss_100C_1v60, 0.0171 pF / hd | energy tt_025C_1v80 / hd | energy ss_100C_1v60 / hd | area / hs | D_cell tt_025C_1v80, 0.0171 pF / hs | D_cell ss_100C_1v60, 0.0171 pF / hs | energy tt_025C_1v80 / hs | energy ss_100C_1v60 / hs |
| --- | ---: | ---: | ---: | --- | ---: | --- | ---: | --- | ---: | --- | ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| imsac__fa_mirror_1_v1 | 17 | 27.1728 | 15 | no: 2 over | 0.4128 | B->SUM negative_unate cell_rise | 0.5351 | B->SUM negative_unate cell_rise | 0.6202 | B->SUM negative_unate cell_rise | 0.7881 | B->SUM negative_unate cell_rise | 1.357 | 0.753 | 0.663 | 1.005 | 1.014 | 0.944 | 1.472 | 1.560 | 0.880 | 0.876 |
| imsac__fa_mirror_1_v2 | 17 | 27.1728 | 15 | no: 2 over | 0.4151 | B->SUM negative_unate cell_rise | 0.5377 | B->SUM negative_unate cell_rise | 0.6242 | B->SUM negative_unate cell_rise | 0.7924 | B->SUM negative_unate cell_rise | 1.357 | 0.756 | 0.666 | 1.005 | 1.014 | 0.944 | 1.479 | 1.568 | 0.880 | 0.876 |
| imsac__ha_1_v1 | 11 | 17.5824 | 10 | no: 1 over | 0.2512 | B->SUM negative_unate cell_rise | 0.3750 | B->SUM negative_unate cell_rise | 0.3639 | A->SUM negative_unate cell_rise | 0.5336 | A->SUM negative_unate cell_rise | 1.405 | 0.882 | 0.818 | 1.020 | 1.027 | 1.100 | 1.444 | 1.530 | 0.917 | 0.915 |
| imsac__ha_1_v2 | 11 | 17.5824 | 10 | no: 1 over | 0.2509 | B->SUM negative_unate cell_rise | 0.3746 | B->SUM negative_unate cell_rise | 0.3633 | A->SUM negative_unate cell_rise | 0.5329 | A->SUM negative_unate cell_rise | 1.405 | 0.881 | 0.817 | 1.019 | 1.025 | 1.100 | 1.442 | 1.528 | 0.915 | 0.914 |
