# Study table

Run: the tree's cases `report.study` (`make study`), `gate.study.check`
(`make study-check`) and `report.study.compare` (`make study-compare`)
in the tree at commit e36b93f (issue 14: the cells redrawn), on the files
that `make signoff-inputs` built first. `make study` printed "PASS study: 6 variants tabulated, 4 over their area-optimal site count (listed)"; `make study-check` printed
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
| imsac__fa_mirror_1_v1 | 16 | 25.5744 | 15 | no: 1 over | 0.3643 | B->SUM negative_unate cell_rise | 0.4486 | B->SUM negative_unate cell_rise | 0.5375 | B->SUM negative_unate cell_rise | 0.6515 | B->SUM negative_unate cell_rise | B-cbar (2.154, 4); A-cbar (0.669, 3); cbar-sbar (0.628, 3) | 6.9812 |
| imsac__fa_mirror_1_v2 | 16 | 25.5744 | 15 | no: 1 over | 0.3647 | B->SUM negative_unate cell_rise | 0.4491 | B->SUM negative_unate cell_rise | 0.5382 | B->SUM negative_unate cell_rise | 0.6524 | B->SUM negative_unate cell_rise | B-cbar (2.311, 4); A-cbar (0.673, 3); cbar-sbar (0.636, 3) | 7.2111 |
| imsac__fa_tg_1_v1 | 20 | 31.9680 | 15 | no: 5 over | 0.4545 | A->SUM positive_unate cell_fall | 0.5103 | A->SUM positive_unate cell_fall | 0.6862 | A->COUT positive_unate cell_fall | 0.7922 | A->COUT positive_unate cell_fall | p-pbar (5.377, 4); p-sumb (0.947, 3); pbar-sumb (0.698, 3) | 14.3579 |
| imsac__fa_tg_1_v2 | 20 | 31.9680 | 15 | no: 5 over | 0.4594 | A->SUM positive_unate cell_fall | 0.5153 | A->SUM positive_unate cell_fall | 0.6882 | A->SUM positive_unate cell_fall | 0.7915 | A->COUT positive_unate cell_fall | p-pbar (5.732, 4); p-sumb (0.957, 3); pbar-sumb (0.714, 3) | 14.8564 |
| imsac__ha_1_v1 | 10 | 15.9840 | 10 | yes | 0.2189 | B->SUM negative_unate cell_rise | 0.3026 | B->SUM negative_unate cell_rise | 0.3017 | A->SUM negative_unate cell_rise | 0.4119 | A->SUM negative_unate cell_rise | nab-xn (1.001, 4); B-nab (0.570, 3); VPWR-xn (0.371, 3) | 7.5691 |
| imsac__ha_1_v2 | 10 | 15.9840 | 10 | yes | 0.2228 | B->SUM negative_unate cell_rise | 0.3064 | B->SUM negative_unate cell_rise | 0.3070 | A->SUM negative_unate cell_rise | 0.4172 | A->SUM negative_unate cell_rise | nab-xn (1.469, 4); B-nab (0.618, 3); VPWR-nab (0.335, 3) | 7.9156 |

MISS study imsac__fa_mirror_1_v1: 16 sites, the area-optimal site count is 15
MISS study imsac__fa_mirror_1_v2: 16 sites, the area-optimal site count is 15
MISS study imsac__fa_tg_1_v1: 20 sites, the area-optimal site count is 15
MISS study imsac__fa_tg_1_v2: 20 sites, the area-optimal site count is 15
pick imsac__fa_mirror_1: imsac__fa_mirror_1_v1 (fewest sites (16), then the least W score (6.9812, under imsac__fa_mirror_1_v1's W)); cells/fa_mirror_1/cell.tcl names it
pick imsac__fa_tg_1: imsac__fa_tg_1_v1 (fewest sites (20), then the least W score (14.3579, under imsac__fa_tg_1_v1's W)); cells/fa_tg_1/cell.tcl names it
pick imsac__ha_1: imsac__ha_1_v1 (fewest sites (10), then the least W score (7.5691, under imsac__ha_1_v1's W)); cells/ha_1/cell.tcl names it

MISS study imsac__fa_mirror_1_v1: 16 sites, the area-optimal site count is 15
MISS study imsac__fa_mirror_1_v2: 16 sites, the area-optimal site count is 15
MISS study imsac__fa_tg_1_v1: 20 sites, the area-optimal site count is 15
MISS study imsac__fa_tg_1_v2: 20 sites, the area-optimal site count is 15
pick imsac__fa_mirror_1: imsac__fa_mirror_1_v1 (fewest sites (16), then the least W score (6.9812, under imsac__fa_mirror_1_v1's W)); cells/fa_mirror_1/cell.tcl names it
pick imsac__fa_tg_1: imsac__fa_tg_1_v1 (fewest sites (20), then the least W score (14.3579, under imsac__fa_tg_1_v1's W)); cells/fa_tg_1/cell.tcl names it
pick imsac__ha_1: imsac__ha_1_v1 (fewest sites (10), then the least W score (7.5691, under imsac__ha_1_v1's W)); cells/ha_1/cell.tcl names it

- Area-optimal site count: `reports/bounds.md`. The full adders' variants
  miss it by 1 (fa_mirror_1) and 5 sites (fa_tg_1); the half adder's
  variants meet it.
- The pick among equal sites is the least W score (the sensitivity flow,
  `make sensitivity`; `reports/sensitivity.md`), then the lower D_cell:
  v1 of each adder, by 6.9812 against 7.2111 (fa_mirror_1), 14.3579
  against 14.8564 (fa_tg_1) and 7.5691 against 7.9156 (ha_1). The lower
  D_cell at tt and 0.0171 pF gives v1 too: by 0.5 ps (fa_mirror_1), 5.0 ps
  (fa_tg_1) and 3.8 ps (ha_1).
- Since issue 13 every edge starts from the DC operating point in the
  characterizer and the bench alike.

## With the comparison columns

`make study-compare` adds each variant's figures over its kit
counterparts' from the comparison table (reports/compare.md):

D_cell: worst arc delay after extraction, input transition 0.1225 ns.
Sensitive pairs and W score: the sensitivity flow (build/sensitivity, make sensitivity) at tt_025C_1v80, 0.1225 ns and 0.0171 pF; the W score weighs the variant's coupling (fF) by its base's anchor's W, the base's first variant.
Comparison columns: each figure over the kit counterpart's (hd sky130_fd_sc_hd, hs sky130hs), from the comparison table build/compare/table.md (make compare): area, D_cell at the larger load, energy drawn from VPWR per output transition.

| variant | sites | area um2 | area-optimal sites | meets it | D_cell tt_025C_1v80, 0.002924 pF (ns) | arc | D_cell tt_025C_1v80, 0.0171 pF (ns) | arc | D_cell ss_100C_1v60, 0.002924 pF (ns) | arc | D_cell ss_100C_1v60, 0.0171 pF (ns) | arc | top three sensitive pairs (S ps, W) | W score | area / hd | D_cell tt_025C_1v80, 0.0171 pF / hd | D_cell ss_100C_1v60, 0.0171 pF / hd | energy tt_025C_1v80 / hd | energy ss_100C_1v60 / hd | area / hs | D_cell tt_025C_1v80, 0.0171 pF / hs | D_cell ss_100C_1v60, 0.0171 pF / hs | energy tt_025C_1v80 / hs | energy ss_100C_1v60 / hs |
| --- | ---: | ---: | ---: | --- | ---: | --- | ---: | --- | ---: | --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| imsac__fa_mirror_1_v1 | 16 | 25.5744 | 15 | no: 1 over | 0.3643 | B->SUM negative_unate cell_rise | 0.4486 | B->SUM negative_unate cell_rise | 0.5375 | B->SUM negative_unate cell_rise | 0.6515 | B->SUM negative_unate cell_rise | B-cbar (2.154, 4); A-cbar (0.669, 3); cbar-sbar (0.628, 3) | 6.9812 | 1.277 | 0.628 | 0.545 | 1.085 | 1.096 | 0.889 | 1.229 | 1.285 | 0.948 | 0.946 |
| imsac__fa_mirror_1_v2 | 16 | 25.5744 | 15 | no: 1 over | 0.3647 | B->SUM negative_unate cell_rise | 0.4491 | B->SUM negative_unate cell_rise | 0.5382 | B->SUM negative_unate cell_rise | 0.6524 | B->SUM negative_unate cell_rise | B-cbar (2.311, 4); A-cbar (0.673, 3); cbar-sbar (0.636, 3) | 7.2111 | 1.277 | 0.629 | 0.546 | 1.084 | 1.095 | 0.889 | 1.230 | 1.287 | 0.947 | 0.946 |
| imsac__fa_tg_1_v1 | 20 | 31.9680 | 15 | no: 5 over | 0.4545 | A->SUM positive_unate cell_fall | 0.5103 | A->SUM positive_unate cell_fall | 0.6862 | A->COUT positive_unate cell_fall | 0.7922 | A->COUT positive_unate cell_fall | p-pbar (5.377, 4); p-sumb (0.947, 3); pbar-sumb (0.698, 3) | 14.3579 | 1.597 | 0.715 | 0.662 | 1.265 | 1.268 | 1.111 | 1.398 | 1.562 | 1.105 | 1.095 |
| imsac__fa_tg_1_v2 | 20 | 31.9680 | 15 | no: 5 over | 0.4594 | A->SUM positive_unate cell_fall | 0.5153 | A->SUM positive_unate cell_fall | 0.6882 | A->SUM positive_unate cell_fall | 0.7915 | A->COUT positive_unate cell_fall | p-pbar (5.732, 4); p-sumb (0.957, 3); pbar-sumb (0.714, 3) | 14.8564 | 1.597 | 0.722 | 0.662 | 1.272 | 1.275 | 1.111 | 1.412 | 1.561 | 1.111 | 1.101 |
| imsac__ha_1_v1 | 10 | 15.9840 | 10 | yes | 0.2189 | B->SUM negative_unate cell_rise | 0.3026 | B->SUM negative_unate cell_rise | 0.3017 | A->SUM negative_unate cell_rise | 0.4119 | A->SUM negative_unate cell_rise | nab-xn (1.001, 4); B-nab (0.570, 3); VPWR-xn (0.371, 3) | 7.5691 | 1.277 | 0.712 | 0.631 | 1.165 | 1.175 | 1.000 | 1.161 | 1.169 | 1.047 | 1.050 |
| imsac__ha_1_v2 | 10 | 15.9840 | 10 | yes | 0.2228 | B->SUM negative_unate cell_rise | 0.3064 | B->SUM negative_unate cell_rise | 0.3070 | A->SUM negative_unate cell_rise | 0.4172 | A->SUM negative_unate cell_rise | nab-xn (1.469, 4); B-nab (0.618, 3); VPWR-nab (0.335, 3) | 7.9156 | 1.277 | 0.721 | 0.640 | 1.174 | 1.185 | 1.000 | 1.175 | 1.184 | 1.055 | 1.058 |

MISS study imsac__fa_mirror_1_v1: 16 sites, the area-optimal site count is 15
MISS study imsac__fa_mirror_1_v2: 16 sites, the area-optimal site count is 15
MISS study imsac__fa_tg_1_v1: 20 sites, the area-optimal site count is 15
MISS study imsac__fa_tg_1_v2: 20 sites, the area-optimal site count is 15
pick imsac__fa_mirror_1: imsac__fa_mirror_1_v1 (fewest sites (16), then the least W score (6.9812, under imsac__fa_mirror_1_v1's W)); cells/fa_mirror_1/cell.tcl names it
pick imsac__fa_tg_1: imsac__fa_tg_1_v1 (fewest sites (20), then the least W score (14.3579, under imsac__fa_tg_1_v1's W)); cells/fa_tg_1/cell.tcl names it
pick imsac__ha_1: imsac__ha_1_v1 (fewest sites (10), then the least W score (7.5691, under imsac__ha_1_v1's W)); cells/ha_1/cell.tcl names it

MISS study imsac__fa_mirror_1_v1: 16 sites, the area-optimal site count is 15
MISS study imsac__fa_mirror_1_v2: 16 sites, the area-optimal site count is 15
MISS study imsac__fa_tg_1_v1: 20 sites, the area-optimal site count is 15
MISS study imsac__fa_tg_1_v2: 20 sites, the area-optimal site count is 15
pick imsac__fa_mirror_1: imsac__fa_mirror_1_v1 (fewest sites (16), then the least W score (6.9812, under imsac__fa_mirror_1_v1's W)); cells/fa_mirror_1/cell.tcl names it
pick imsac__fa_tg_1: imsac__fa_tg_1_v1 (fewest sites (20), then the least W score (14.3579, under imsac__fa_tg_1_v1's W)); cells/fa_tg_1/cell.tcl names it
pick imsac__ha_1: imsac__ha_1_v1 (fewest sites (10), then the least W score (7.5691, under imsac__ha_1_v1's W)); cells/ha_1/cell.tcl names it
