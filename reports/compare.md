# Comparison with the kit's cells

Run on branch cmp7, on this machine (8 cores, at most 3 used):

1. `make -j3 -k compare-check` (which makes `compare` first), after
   flow/compare/kit.tcl gained fa_tg_1's counterparts (the tree of c8c3ead
   with that change not yet committed): 20 min 47 s wall on a shared machine (load about 20),
   from the extraction of the kit's six cells and the variants to the
   check. The check failed on fa_tg_1's energy, both variants, both
   corners: table 40.917 fJ, check 36.702 fJ at tt for v1 (11.5 % apart).
   The D_cell benches tied each held-high input to the source of VPWR, so
   ENERGY counted the charge that a held input passes into the cell;
   fa_tg_1's A and CIN drive transmission-gate diffusion, and that charge
   does not return within the cycle (in the other cells the held inputs
   are gates only). Since commit 4f9db29 the held-high inputs hang on a
   source of their own (`cells/fa_mirror_1/dcell.sp`,
   `cells/ha_1/dcell.sp`), as in the check's bench; `make -j3 -k
   compare-check study-check` on the tree of 4f9db29 reran the 20 table
   runs of the adders and their kit cells (14 min 35 s wall with the 12
   study-check runs) and passed (270 figures).
2. After main (1d5b42b: fa_tg_1's B pin tab, ha_1's pfet joins, lib/
   regenerated) was merged, `make -j3 -k study-check compare-check` on the
   tree of commit 9b400ac: 14 min 22 s wall. Every imsac cell's layout,
   extraction, table run and check run ran again; the kit cells' runs
   were current from the run at 4f9db29. `make
   compare` wrote the tables below (`build/compare/table.md`); `make
   compare-check` printed "PASS compare-check: 270 figures and ratios of
   the table within their limits". Every area matched the GDS boundary and
   every D_cell the check's bench to 0.1 ps; the energy differed by at
   most 0.004 % and the input capacitance by at most 0.02 %.

3. After main d4e7635 was merged (fa_tg_1's variants read their shared
   strips from cells/fa_tg_1/strips.tcl), `make -j3 -k study-check
   compare-check` on the tree of commit cce3bdc: 6 min 0 s wall, fa_tg_1's
   variants laid out, extracted and run again; "PASS compare-check: 270
   figures and ratios of the table within their limits", and every row of
   the tables below came out the same.
4. After main c10328c was merged (ha_1 drawn as ha_1_v1), the same
   command on the tree of commit 9893d97: 4 min 26 s wall, ha_1's check
   benches run again (they read cells/ha_1/cell.tcl); "PASS compare-check:
   270 figures and ratios of the table within their limits", every row the
   same.

The fa_1 cells of both kit libraries are the counterparts of both full
adders, so their rows stand in the fa_mirror_1 and the fa_tg_1 table;
`flow/compare/check.tcl` reads each table apart and checks both rows.

What each figure is (printed by `flow/compare/table.tcl`):

Each figure, then in brackets its ratio to the sky130hs cell. Input transition 0.1225 ns; loads 0.002924 0.0171 pF.
D_cell: the largest delay of any output edge that any input edge causes (ns). Energy: the energy drawn from VPWR per output transition, all that the bench draws from the supply of VPWR and VPB from 1.5 ns to 24 ns (every input edge in every side state at both loads, leakage and the loads' charge included; the held-high inputs on a source of their own, not counted) over the output transitions in that time (fJ). Input cap: the largest charge into an input over its rising edge over the supply, over every input, side state and load (fF). Area: imsac sites x site width x row height; the kit's cells their LEF SIZE (um2).
Devices: hd's cells use pfet_01v8_hvt, hs's cells nfet_01v8_lvt; imsac may use only nfet_01v8 and pfet_01v8. The models column lists each extracted netlist's devices.

## inv_1

| cell | models | area um2 | D_cell tt_025C_1v80, 0.002924 pF (ns) | D_cell tt_025C_1v80, 0.0171 pF (ns) | D_cell ss_100C_1v60, 0.002924 pF (ns) | D_cell ss_100C_1v60, 0.0171 pF (ns) | energy tt_025C_1v80 (fJ) | energy ss_100C_1v60 (fJ) | input cap tt_025C_1v80 (fF) | input cap ss_100C_1v60 (fF) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| imsac__inv_1 | nfet_01v8, pfet_01v8 | 4.7952 (1.000) | 0.0733 (1.047) | 0.1594 (1.098) | 0.0876 (1.057) | 0.1940 (1.108) | 19.200 (0.975) | 15.339 (0.981) | 2.522 (0.866) | 2.480 (0.863) |
| sky130_fd_sc_hd__inv_1 | nfet_01v8, pfet_01v8_hvt | 3.7536 (0.783) | 0.0940 (1.341) | 0.2001 (1.378) | 0.1143 (1.379) | 0.2602 (1.487) | 19.164 (0.973) | 15.340 (0.981) | 2.423 (0.832) | 2.372 (0.825) |
| sky130_fd_sc_hs__inv_1 | nfet_01v8_lvt, pfet_01v8 | 4.7952 (1.000) | 0.0701 (1.000) | 0.1452 (1.000) | 0.0829 (1.000) | 0.1750 (1.000) | 19.687 (1.000) | 15.636 (1.000) | 2.913 (1.000) | 2.873 (1.000) |

## ha_1

| cell | models | area um2 | D_cell tt_025C_1v80, 0.002924 pF (ns) | D_cell tt_025C_1v80, 0.0171 pF (ns) | D_cell ss_100C_1v60, 0.002924 pF (ns) | D_cell ss_100C_1v60, 0.0171 pF (ns) | energy tt_025C_1v80 (fJ) | energy ss_100C_1v60 (fJ) | input cap tt_025C_1v80 (fF) | input cap ss_100C_1v60 (fF) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| imsac__ha_1_v1 | nfet_01v8, pfet_01v8 | 17.5824 (1.100) | 0.2567 (1.358) | 0.3808 (1.466) | 0.3735 (1.454) | 0.5436 (1.558) | 28.242 (0.927) | 22.618 (0.925) | 4.275 (0.895) | 4.218 (0.895) |
| imsac__ha_1_v2 | nfet_01v8, pfet_01v8 | 17.5824 (1.100) | 0.2592 (1.372) | 0.3834 (1.476) | 0.3771 (1.468) | 0.5475 (1.570) | 28.373 (0.931) | 22.723 (0.930) | 4.270 (0.894) | 4.213 (0.894) |
| sky130_fd_sc_hd__ha_1 | nfet_01v8, pfet_01v8_hvt | 12.5120 (0.783) | 0.3222 (1.705) | 0.4252 (1.637) | 0.5165 (2.011) | 0.6523 (1.870) | 27.377 (0.899) | 21.797 (0.892) | 3.389 (0.709) | 3.301 (0.701) |
| sky130_fd_sc_hs__ha_1 | nfet_01v8_lvt, pfet_01v8 | 15.9840 (1.000) | 0.1890 (1.000) | 0.2597 (1.000) | 0.2569 (1.000) | 0.3488 (1.000) | 30.465 (1.000) | 24.443 (1.000) | 4.777 (1.000) | 4.711 (1.000) |

## fa_mirror_1

| cell | models | area um2 | D_cell tt_025C_1v80, 0.002924 pF (ns) | D_cell tt_025C_1v80, 0.0171 pF (ns) | D_cell ss_100C_1v60, 0.002924 pF (ns) | D_cell ss_100C_1v60, 0.0171 pF (ns) | energy tt_025C_1v80 (fJ) | energy ss_100C_1v60 (fJ) | input cap tt_025C_1v80 (fF) | input cap ss_100C_1v60 (fF) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| imsac__fa_mirror_1_v1 | nfet_01v8, pfet_01v8 | 27.1728 (0.944) | 0.4127 (1.410) | 0.5351 (1.472) | 0.6202 (1.500) | 0.7882 (1.560) | 30.027 (0.880) | 24.087 (0.876) | 8.399 (0.820) | 8.309 (0.822) |
| imsac__fa_mirror_1_v2 | nfet_01v8, pfet_01v8 | 27.1728 (0.944) | 0.4151 (1.418) | 0.5376 (1.479) | 0.6243 (1.510) | 0.7924 (1.569) | 30.027 (0.880) | 24.086 (0.876) | 8.311 (0.812) | 8.239 (0.815) |
| sky130_fd_sc_hd__fa_1 | nfet_01v8, pfet_01v8_hvt | 20.0192 (0.696) | 0.6115 (2.089) | 0.7109 (1.956) | 1.0508 (2.541) | 1.1891 (2.354) | 29.880 (0.876) | 23.760 (0.864) | 7.596 (0.742) | 7.423 (0.734) |
| sky130_fd_sc_hs__fa_1 | nfet_01v8_lvt, pfet_01v8 | 28.7712 (1.000) | 0.2927 (1.000) | 0.3634 (1.000) | 0.4135 (1.000) | 0.5052 (1.000) | 34.127 (1.000) | 27.492 (1.000) | 10.240 (1.000) | 10.111 (1.000) |

## fa_tg_1

| cell | models | area um2 | D_cell tt_025C_1v80, 0.002924 pF (ns) | D_cell tt_025C_1v80, 0.0171 pF (ns) | D_cell ss_100C_1v60, 0.002924 pF (ns) | D_cell ss_100C_1v60, 0.0171 pF (ns) | energy tt_025C_1v80 (fJ) | energy ss_100C_1v60 (fJ) | input cap tt_025C_1v80 (fF) | input cap ss_100C_1v60 (fF) |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| imsac__fa_tg_1_v1 | nfet_01v8, pfet_01v8 | 31.9680 (1.111) | 0.4560 (1.558) | 0.5380 (1.480) | 0.7046 (1.704) | 0.8567 (1.696) | 36.591 (1.072) | 29.186 (1.062) | 14.425 (1.409) | 14.534 (1.438) |
| imsac__fa_tg_1_v2 | nfet_01v8, pfet_01v8 | 31.9680 (1.111) | 0.4610 (1.575) | 0.5405 (1.487) | 0.7038 (1.702) | 0.8556 (1.694) | 36.817 (1.079) | 29.360 (1.068) | 14.599 (1.426) | 14.709 (1.455) |
| sky130_fd_sc_hd__fa_1 | nfet_01v8, pfet_01v8_hvt | 20.0192 (0.696) | 0.6115 (2.089) | 0.7109 (1.956) | 1.0508 (2.541) | 1.1891 (2.354) | 29.880 (0.876) | 23.760 (0.864) | 7.596 (0.742) | 7.423 (0.734) |
| sky130_fd_sc_hs__fa_1 | nfet_01v8_lvt, pfet_01v8 | 28.7712 (1.000) | 0.2927 (1.000) | 0.3634 (1.000) | 0.4135 (1.000) | 0.5052 (1.000) | 34.127 (1.000) | 27.492 (1.000) | 10.240 (1.000) | 10.111 (1.000) |

- Every cell was extracted by `char/resim_extract.tcl` (Magic, coupling kept),
  the kit's hd cells from the kit's GDS and the hs cells from the sky130hs
  platform's GDS, read where they lie. All ran the same bench of their base
  (`cells/inv_1/dcell.sp`, `cells/ha_1/dcell.sp`, `cells/fa_mirror_1/dcell.sp`;
  fa_tg_1 names fa_mirror_1's bench, same ports and logic), ports connected by
  name: the kit's fa_1 subcircuits list their ports as
  `VPB VNB VGND VPWR B COUT A CIN SUM` (hd) and `VNB VPB VPWR CIN VGND A B COUT SUM` (hs).
- fa_tg_1 (v1, the library cell's layout): 1.111 times the hs fa_1's area
  (20 sites against 18) and 1.60 times the hd fa_1's; D_cell 1.48 to 1.70
  times the hs cell's and 0.67 to 0.76 times the hd cell's; energy per
  output transition 1.072 (tt) and 1.062 (ss) times the hs cell's, 1.22
  times fa_mirror_1_v1's; input capacitance 1.41 (tt) and 1.44 (ss) times
  the hs cell's and 1.72 times fa_mirror_1_v1's: A and CIN each drive an
  inverter's gate and transmission-gate diffusion, so a rising input also
  charges the internal node that its transmission gate passes it to. v2
  differs from v1 by at most 5.0 ps in D_cell and 1.2 % in any other figure.
- fa_mirror_1 (v1, the library cell's layout): 0.94 of the hs fa_1's area and 1.36
  times the hd fa_1's; D_cell 1.41 to 1.56 times the hs cell's and 0.59 to 0.75
  times the hd cell's; 12 % less energy per output transition and 18 % less
  input capacitance than the hs cell. With the held inputs on their own
  source, its energy and the kit cells' moved by at most 0.06 % from the
  run at caf357a.
- ha_1 (v1, the library cell's layout since c10328c): 1.10 times the hs ha_1's area and 1.41 times
  the hd ha_1's; D_cell 1.36 to 1.56 times the hs cell's and 0.72 to 0.90 times
  the hd cell's; 7 % less energy per output transition and 10 % less input
  capacitance than the hs cell. The figures of both variants are of the layouts with
  main's pfet joins (1d5b42b); at caf357a the extraction joined xn's and
  nab's far pfet contacts by their labels alone. D_cell rose by up to
  15 ps and the energy by up to 1.8 %.
- inv_1: the hs inv_1's area (3 sites); D_cell 1.05 to 1.11 times the hs cell's,
  0.75 to 0.80 times the hd cell's.

## The study table with the comparison columns

Run: `make study-compare` on the tree of 9893d97, after the comparison
above (at 9b400ac and cce3bdc it wrote the same table and exited 1 on the
ha_1 pick, as `make study` did: reports/study.md). Each ratio is the variant's
figure in the comparison table over the counterpart's; D_cell in the
study's own columns comes from the characterized Liberty files.

| variant | sites | area um2 | area-optimal sites | meets it | D_cell tt_025C_1v80, 0.002924 pF (ns) | arc | D_cell tt_025C_1v80, 0.0171 pF (ns) | arc | D_cell ss_100C_1v60, 0.002924 pF (ns) | arc | D_cell ss_100C_1v60, 0.0171 pF (ns) | arc | area / hd | D_cell tt_025C_1v80, 0.0171 pF / hd | D_cell ss_100C_1v60, 0.0171 pF / hd | energy tt_025C_1v80 / hd | energy ss_100C_1v60 / hd | area / hs | D_cell tt_025C_1v80, 0.0171 pF / hs | D_cell ss_100C_1v60, 0.0171 pF / hs | energy tt_025C_1v80 / hs | energy ss_100C_1v60 / hs |
| --- | ---: | ---: | ---: | --- | ---: | --- | ---: | --- | ---: | --- | ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| imsac__fa_mirror_1_v1 | 17 | 27.1728 | 15 | no: 2 over | 0.4128 | B->SUM negative_unate cell_rise | 0.5351 | B->SUM negative_unate cell_rise | 0.6202 | B->SUM negative_unate cell_rise | 0.7881 | B->SUM negative_unate cell_rise | 1.357 | 0.753 | 0.663 | 1.005 | 1.014 | 0.944 | 1.472 | 1.560 | 0.880 | 0.876 |
| imsac__fa_mirror_1_v2 | 17 | 27.1728 | 15 | no: 2 over | 0.4151 | B->SUM negative_unate cell_rise | 0.5377 | B->SUM negative_unate cell_rise | 0.6242 | B->SUM negative_unate cell_rise | 0.7924 | B->SUM negative_unate cell_rise | 1.357 | 0.756 | 0.666 | 1.005 | 1.014 | 0.944 | 1.479 | 1.568 | 0.880 | 0.876 |
| imsac__fa_tg_1_v1 | 20 | 31.9680 | 15 | no: 5 over | 0.4561 | A->SUM positive_unate cell_fall | 0.5380 | A->SUM negative_unate cell_rise | 0.7046 | A->COUT positive_unate cell_fall | 0.8567 | A->COUT positive_unate cell_fall | 1.597 | 0.757 | 0.720 | 1.225 | 1.228 | 1.111 | 1.480 | 1.696 | 1.072 | 1.062 |
| imsac__fa_tg_1_v2 | 20 | 31.9680 | 15 | no: 5 over | 0.4611 | A->SUM positive_unate cell_fall | 0.5405 | A->SUM negative_unate cell_rise | 0.7037 | A->COUT positive_unate cell_fall | 0.8555 | A->COUT positive_unate cell_fall | 1.597 | 0.760 | 0.720 | 1.232 | 1.236 | 1.111 | 1.487 | 1.694 | 1.079 | 1.068 |
| imsac__ha_1_v1 | 11 | 17.5824 | 10 | no: 1 over | 0.2568 | B->SUM negative_unate cell_rise | 0.3809 | B->SUM negative_unate cell_rise | 0.3735 | A->SUM negative_unate cell_rise | 0.5436 | A->SUM negative_unate cell_rise | 1.405 | 0.896 | 0.833 | 1.032 | 1.038 | 1.100 | 1.466 | 1.558 | 0.927 | 0.925 |
| imsac__ha_1_v2 | 11 | 17.5824 | 10 | no: 1 over | 0.2594 | B->SUM negative_unate cell_rise | 0.3835 | B->SUM negative_unate cell_rise | 0.3771 | A->SUM negative_unate cell_rise | 0.5475 | A->SUM negative_unate cell_rise | 1.405 | 0.902 | 0.839 | 1.036 | 1.042 | 1.100 | 1.476 | 1.570 | 0.931 | 0.930 |
