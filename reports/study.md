# Study table

Run: `.ci/run` on a fresh clone of commit 700d63c with an empty HOME, on
this machine (8 cores): the tree's cases `report.study` (`make study`),
`gate.study.check` (`make study-check`) and `report.study.compare`
(`make study-compare`), on the files that `make signoff-inputs` built
first. `make study` printed "PASS study: 6 variants tabulated, 6 over their area-optimal site count (listed)"; `make study-check` printed
"PASS study-check: 24 D_cell values and their arcs, 12 differences between variants, within 0.00050 ns of the bench".

The study's characterization runs the variants' extraction at the study
points (input transition 0.1225 ns; loads 0.002924 and 0.0171 pF), each
input edge from the DC operating point, with a time step of at most
study_time_step (1.82 ps). The check's reference is the hand-written D_cell
bench of each variant's base (`cells/fa_mirror_1/dcell.sp`, every arc of
the full adder, 36 delays a load, which fa_tg_1 names as its `dcell`;
`cells/ha_1/dcell.sp`, 12 delays a load), as `make compare` ran it on
the re-simulation's own extraction, every edge from the DC operating point.

D_cell: worst arc delay after extraction, input transition 0.1225 ns.
Sensitive pairs and W score: the sensitivity flow (build/sensitivity, make sensitivity) at tt_025C_1v80, 0.1225 ns and 0.0171 pF; the W score weighs the variant's coupling (fF) by its base's anchor's W, the base's first variant.

| variant | sites | area um2 | area-optimal sites | meets it | D_cell tt_025C_1v80, 0.002924 pF (ns) | arc | D_cell tt_025C_1v80, 0.0171 pF (ns) | arc | D_cell ss_100C_1v60, 0.002924 pF (ns) | arc | D_cell ss_100C_1v60, 0.0171 pF (ns) | arc | top three sensitive pairs (S ps, W) | W score |
| --- | ---: | ---: | ---: | --- | ---: | --- | ---: | --- | ---: | --- | ---: | --- | --- | ---: |
| imsac__fa_mirror_1_v1 | 17 | 27.1728 | 15 | no: 2 over | 0.4153 | B->SUM negative_unate cell_rise | 0.5377 | B->SUM negative_unate cell_rise | 0.6238 | B->SUM negative_unate cell_rise | 0.7918 | B->SUM negative_unate cell_rise | B-cbar (3.360, 4); A-cbar (1.040, 4); cbar-sbar (0.760, 3) | 7.7777 |
| imsac__fa_mirror_1_v2 | 17 | 27.1728 | 15 | no: 2 over | 0.4176 | B->SUM negative_unate cell_rise | 0.5401 | B->SUM negative_unate cell_rise | 0.6278 | B->SUM negative_unate cell_rise | 0.7959 | B->SUM negative_unate cell_rise | B-cbar (3.728, 4); A-cbar (1.009, 4); cbar-sbar (0.787, 3) | 8.0345 |
| imsac__fa_tg_1_v1 | 20 | 31.9680 | 15 | no: 5 over | 0.4560 | A->SUM positive_unate cell_fall | 0.5380 | A->SUM negative_unate cell_rise | 0.7047 | A->COUT positive_unate cell_fall | 0.8567 | A->COUT positive_unate cell_fall | p-sumb (3.231, 4); p-pbar (2.789, 4); VGND-sumb (0.718, 3) | 13.4912 |
| imsac__fa_tg_1_v2 | 20 | 31.9680 | 15 | no: 5 over | 0.4610 | A->SUM positive_unate cell_fall | 0.5405 | A->SUM negative_unate cell_rise | 0.7038 | A->COUT positive_unate cell_fall | 0.8556 | A->COUT positive_unate cell_fall | p-pbar (2.928, 4); p-sumb (1.354, 4); VGND-sumb (0.684, 3) | 13.9061 |
| imsac__ha_1_v1 | 11 | 17.5824 | 10 | no: 1 over | 0.2567 | B->SUM negative_unate cell_rise | 0.3808 | B->SUM negative_unate cell_rise | 0.3771 | A->SUM negative_unate cell_rise | 0.5472 | A->SUM negative_unate cell_rise | nab-xn (1.285, 4); B-nab (0.929, 3); VPWR-xn (0.605, 3) | 8.0085 |
| imsac__ha_1_v2 | 11 | 17.5824 | 10 | no: 1 over | 0.2592 | B->SUM negative_unate cell_rise | 0.3834 | B->SUM negative_unate cell_rise | 0.3811 | A->SUM negative_unate cell_rise | 0.5515 | A->SUM negative_unate cell_rise | nab-xn (1.702, 4); B-nab (0.921, 3); VPWR-xn (0.503, 3) | 8.1426 |

MISS study imsac__fa_mirror_1_v1: 17 sites, the area-optimal site count is 15
MISS study imsac__fa_mirror_1_v2: 17 sites, the area-optimal site count is 15
MISS study imsac__fa_tg_1_v1: 20 sites, the area-optimal site count is 15
MISS study imsac__fa_tg_1_v2: 20 sites, the area-optimal site count is 15
MISS study imsac__ha_1_v1: 11 sites, the area-optimal site count is 10
MISS study imsac__ha_1_v2: 11 sites, the area-optimal site count is 10
pick imsac__fa_mirror_1: imsac__fa_mirror_1_v1 (fewest sites (17), then the least W score (7.7777, under imsac__fa_mirror_1_v1's W)); cells/fa_mirror_1/cell.tcl names it
pick imsac__fa_tg_1: imsac__fa_tg_1_v1 (fewest sites (20), then the least W score (13.4912, under imsac__fa_tg_1_v1's W)); cells/fa_tg_1/cell.tcl names it
pick imsac__ha_1: imsac__ha_1_v1 (fewest sites (11), then the least W score (8.0085, under imsac__ha_1_v1's W)); cells/ha_1/cell.tcl names it

- Area-optimal site count: `reports/bounds.md`. The full adders' variants
  miss it by 2 (fa_mirror_1) and 5 sites (fa_tg_1), the half adder's by 1.
- The pick among equal sites is the least W score (the sensitivity flow,
  `make sensitivity`; `reports/sensitivity.md`), then the lower D_cell:
  v1 of each adder, by 7.7777 against 8.0345 (fa_mirror_1), 13.4912
  against 13.9061 (fa_tg_1) and 8.0085 against 8.1426 (ha_1). The lower
  D_cell at tt and 0.0171 pF, which picked before issue 8, gives v1 too:
  by 2.4 ps (fa_mirror_1), 2.5 ps (fa_tg_1) and 2.6 ps (ha_1). At ss
  fa_tg_1's v2 is 1.1 ps faster at 0.0171 pF.
- Since issue 13 every edge starts from the DC operating point in the
  characterizer and the bench alike; before, the falling edge followed the
  rising one by 9 or 10 ns, and D_cell of fa_mirror_1 and ha_1 rose by 2.5
  to 4 ps with the change (inner nodes settle slowly).

## With the comparison columns

`make study-compare` adds each variant's figures over its kit
counterparts' from the comparison table (reports/compare.md):

D_cell: worst arc delay after extraction, input transition 0.1225 ns.
Sensitive pairs and W score: the sensitivity flow (build/sensitivity, make sensitivity) at tt_025C_1v80, 0.1225 ns and 0.0171 pF; the W score weighs the variant's coupling (fF) by its base's anchor's W, the base's first variant.
Comparison columns: each figure over the kit counterpart's (hd sky130_fd_sc_hd, hs sky130hs), from the comparison table build/compare/table.md (make compare): area, D_cell at the larger load, energy drawn from VPWR per output transition.

| variant | sites | area um2 | area-optimal sites | meets it | D_cell tt_025C_1v80, 0.002924 pF (ns) | arc | D_cell tt_025C_1v80, 0.0171 pF (ns) | arc | D_cell ss_100C_1v60, 0.002924 pF (ns) | arc | D_cell ss_100C_1v60, 0.0171 pF (ns) | arc | top three sensitive pairs (S ps, W) | W score | area / hd | D_cell tt_025C_1v80, 0.0171 pF / hd | D_cell ss_100C_1v60, 0.0171 pF / hd | energy tt_025C_1v80 / hd | energy ss_100C_1v60 / hd | area / hs | D_cell tt_025C_1v80, 0.0171 pF / hs | D_cell ss_100C_1v60, 0.0171 pF / hs | energy tt_025C_1v80 / hs | energy ss_100C_1v60 / hs |
| --- | ---: | ---: | ---: | --- | ---: | --- | ---: | --- | ---: | --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| imsac__fa_mirror_1_v1 | 17 | 27.1728 | 15 | no: 2 over | 0.4153 | B->SUM negative_unate cell_rise | 0.5377 | B->SUM negative_unate cell_rise | 0.6238 | B->SUM negative_unate cell_rise | 0.7918 | B->SUM negative_unate cell_rise | B-cbar (3.360, 4); A-cbar (1.040, 4); cbar-sbar (0.760, 3) | 7.7777 | 1.357 | 0.753 | 0.662 | 1.006 | 1.013 | 0.944 | 1.473 | 1.561 | 0.878 | 0.875 |
| imsac__fa_mirror_1_v2 | 17 | 27.1728 | 15 | no: 2 over | 0.4176 | B->SUM negative_unate cell_rise | 0.5401 | B->SUM negative_unate cell_rise | 0.6278 | B->SUM negative_unate cell_rise | 0.7959 | B->SUM negative_unate cell_rise | B-cbar (3.728, 4); A-cbar (1.009, 4); cbar-sbar (0.787, 3) | 8.0345 | 1.357 | 0.756 | 0.666 | 1.005 | 1.013 | 0.944 | 1.480 | 1.570 | 0.878 | 0.875 |
| imsac__fa_tg_1_v1 | 20 | 31.9680 | 15 | no: 5 over | 0.4560 | A->SUM positive_unate cell_fall | 0.5380 | A->SUM negative_unate cell_rise | 0.7047 | A->COUT positive_unate cell_fall | 0.8567 | A->COUT positive_unate cell_fall | p-sumb (3.231, 4); p-pbar (2.789, 4); VGND-sumb (0.718, 3) | 13.4912 | 1.597 | 0.754 | 0.716 | 1.223 | 1.226 | 1.111 | 1.474 | 1.689 | 1.069 | 1.059 |
| imsac__fa_tg_1_v2 | 20 | 31.9680 | 15 | no: 5 over | 0.4610 | A->SUM positive_unate cell_fall | 0.5405 | A->SUM negative_unate cell_rise | 0.7038 | A->COUT positive_unate cell_fall | 0.8556 | A->COUT positive_unate cell_fall | p-pbar (2.928, 4); p-sumb (1.354, 4); VGND-sumb (0.684, 3) | 13.9061 | 1.597 | 0.757 | 0.716 | 1.231 | 1.234 | 1.111 | 1.481 | 1.687 | 1.075 | 1.065 |
| imsac__ha_1_v1 | 11 | 17.5824 | 10 | no: 1 over | 0.2567 | B->SUM negative_unate cell_rise | 0.3808 | B->SUM negative_unate cell_rise | 0.3771 | A->SUM negative_unate cell_rise | 0.5472 | A->SUM negative_unate cell_rise | nab-xn (1.285, 4); B-nab (0.929, 3); VPWR-xn (0.605, 3) | 8.0085 | 1.405 | 0.896 | 0.839 | 1.032 | 1.037 | 1.100 | 1.461 | 1.553 | 0.927 | 0.926 |
| imsac__ha_1_v2 | 11 | 17.5824 | 10 | no: 1 over | 0.2592 | B->SUM negative_unate cell_rise | 0.3834 | B->SUM negative_unate cell_rise | 0.3811 | A->SUM negative_unate cell_rise | 0.5515 | A->SUM negative_unate cell_rise | nab-xn (1.702, 4); B-nab (0.921, 3); VPWR-xn (0.503, 3) | 8.1426 | 1.405 | 0.902 | 0.845 | 1.036 | 1.042 | 1.100 | 1.471 | 1.565 | 0.931 | 0.930 |

MISS study imsac__fa_mirror_1_v1: 17 sites, the area-optimal site count is 15
MISS study imsac__fa_mirror_1_v2: 17 sites, the area-optimal site count is 15
MISS study imsac__fa_tg_1_v1: 20 sites, the area-optimal site count is 15
MISS study imsac__fa_tg_1_v2: 20 sites, the area-optimal site count is 15
MISS study imsac__ha_1_v1: 11 sites, the area-optimal site count is 10
MISS study imsac__ha_1_v2: 11 sites, the area-optimal site count is 10
pick imsac__fa_mirror_1: imsac__fa_mirror_1_v1 (fewest sites (17), then the least W score (7.7777, under imsac__fa_mirror_1_v1's W)); cells/fa_mirror_1/cell.tcl names it
pick imsac__fa_tg_1: imsac__fa_tg_1_v1 (fewest sites (20), then the least W score (13.4912, under imsac__fa_tg_1_v1's W)); cells/fa_tg_1/cell.tcl names it
pick imsac__ha_1: imsac__ha_1_v1 (fewest sites (11), then the least W score (8.0085, under imsac__ha_1_v1's W)); cells/ha_1/cell.tcl names it
