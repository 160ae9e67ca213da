# Study table

Run: `make -j3 -k study-check compare-check` on the tree of commit 9893d97
(branch cmp7, main c10328c merged: ha_1 drawn as ha_1_v1), on this
machine (8 cores, at most 3 used): 4 min 26 s wall, with the variants'
characterization and most bench runs current from the runs below.
`make study` printed "PASS study: 6 variants tabulated, 6 over their
area-optimal site count (listed)", `make study-check` "PASS study-check:
24 D_cell values within tolerance of the bench" (every value within
0.2 ps of the bench), and `make study-compare` wrote the second table.
The benches are the hand-written D_cell benches of the variants' bases
(`cells/fa_mirror_1/dcell.sp`, every arc of the full adder, 36 delays a
load, which fa_tg_1 names as its `dcell` since it has the same ports and
logic; `cells/ha_1/dcell.sp`, every arc of the half adder, 12 delays a
load), run on the re-simulation's own extraction.

Every figure below first came from `make -j3 -k study-check
compare-check` on the tree of 9b400ac (main 1d5b42b merged: fa_tg_1's B
pin tab, ha_1's pfet joins), 14 min 22 s wall from the variants' layouts
on, and again, the same in every line, on the trees of cce3bdc (main
d4e7635 merged, fa_tg_1's shared strips) and 9893d97. At 9b400ac and
cce3bdc `make study` failed on its last line, the ha_1 pick (v1 faster,
v2 named); the lead then drew ha_1 as v1 (main c10328c).

D_cell at the study points (input transition 0.1225 ns; loads 0.002924
and 0.0171 pF), after extraction:

D_cell: worst arc delay after extraction, input transition 0.1225 ns.

| variant | sites | area um2 | area-optimal sites | meets it | D_cell tt_025C_1v80, 0.002924 pF (ns) | arc | D_cell tt_025C_1v80, 0.0171 pF (ns) | arc | D_cell ss_100C_1v60, 0.002924 pF (ns) | arc | D_cell ss_100C_1v60, 0.0171 pF (ns) | arc |
| --- | ---: | ---: | ---: | --- | ---: | --- | ---: | --- | ---: | --- | ---: | --- |
| imsac__fa_mirror_1_v1 | 17 | 27.1728 | 15 | no: 2 over | 0.4128 | B->SUM negative_unate cell_rise | 0.5351 | B->SUM negative_unate cell_rise | 0.6202 | B->SUM negative_unate cell_rise | 0.7881 | B->SUM negative_unate cell_rise |
| imsac__fa_mirror_1_v2 | 17 | 27.1728 | 15 | no: 2 over | 0.4151 | B->SUM negative_unate cell_rise | 0.5377 | B->SUM negative_unate cell_rise | 0.6242 | B->SUM negative_unate cell_rise | 0.7924 | B->SUM negative_unate cell_rise |
| imsac__fa_tg_1_v1 | 20 | 31.9680 | 15 | no: 5 over | 0.4561 | A->SUM positive_unate cell_fall | 0.5380 | A->SUM negative_unate cell_rise | 0.7046 | A->COUT positive_unate cell_fall | 0.8567 | A->COUT positive_unate cell_fall |
| imsac__fa_tg_1_v2 | 20 | 31.9680 | 15 | no: 5 over | 0.4611 | A->SUM positive_unate cell_fall | 0.5405 | A->SUM negative_unate cell_rise | 0.7037 | A->COUT positive_unate cell_fall | 0.8555 | A->COUT positive_unate cell_fall |
| imsac__ha_1_v1 | 11 | 17.5824 | 10 | no: 1 over | 0.2568 | B->SUM negative_unate cell_rise | 0.3809 | B->SUM negative_unate cell_rise | 0.3735 | A->SUM negative_unate cell_rise | 0.5436 | A->SUM negative_unate cell_rise |
| imsac__ha_1_v2 | 11 | 17.5824 | 10 | no: 1 over | 0.2594 | B->SUM negative_unate cell_rise | 0.3835 | B->SUM negative_unate cell_rise | 0.3771 | A->SUM negative_unate cell_rise | 0.5475 | A->SUM negative_unate cell_rise |

MISS study imsac__fa_mirror_1_v1: 17 sites, the area-optimal site count is 15
MISS study imsac__fa_mirror_1_v2: 17 sites, the area-optimal site count is 15
MISS study imsac__fa_tg_1_v1: 20 sites, the area-optimal site count is 15
MISS study imsac__fa_tg_1_v2: 20 sites, the area-optimal site count is 15
MISS study imsac__ha_1_v1: 11 sites, the area-optimal site count is 10
MISS study imsac__ha_1_v2: 11 sites, the area-optimal site count is 10
pick imsac__fa_mirror_1: imsac__fa_mirror_1_v1 (fewest sites (17), then lower D_cell at tt_025C_1v80 and 0.0171 pF); cells/fa_mirror_1/cell.tcl names it
pick imsac__fa_tg_1: imsac__fa_tg_1_v1 (fewest sites (20), then lower D_cell at tt_025C_1v80 and 0.0171 pF); cells/fa_tg_1/cell.tcl names it
pick imsac__ha_1: imsac__ha_1_v1 (fewest sites (11), then lower D_cell at tt_025C_1v80 and 0.0171 pF); cells/ha_1/cell.tcl names it

- Area-optimal site count: `reports/bounds.md`. The full adders' variants
  miss it by 2 (fa_mirror_1) and 5 sites (fa_tg_1), the half adder's by 1.
- fa_tg_1: both variants take 20 sites. v1 is 2.5 ps faster than v2 at tt
  and 0.0171 pF (0.5380 against 0.5405 ns), so the rule picks v1, the
  layout that cells/fa_tg_1/cell.tcl names. At ss, v2 is 0.9 and 1.2 ps
  faster. D_cell is set by A's arcs throughout: at tt A -> SUM (falling at
  the lighter load, rising at the larger), at ss A -> COUT falling. A
  drives the abar inverter and TG1's diffusion; its arcs run through p
  (TG1, TG2), which selects the sum and carry multiplexers, and then
  through an output inverter.
- fa_mirror_1: B -> SUM, negative_unate, cell_rise at every corner and
  load in both variants, as before; v1 is 2.6 ps faster at tt and
  0.0171 pF.
- ha_1: with the pfet joins of main 1d5b42b (xn's and nab's far pfet
  contacts, which before only their labels' name joined), v1 is 2.6 ps
  faster than v2 at tt and 0.0171 pF (0.3809 against 0.3835 ns); at
  7b3b51a, on the label-joined extraction, v2 was 0.4 ps faster. The rule
  picks v1, which cells/ha_1/cell.tcl names since c10328c.
- Each pick is provisional: the sensitivity flow's W (issue 8) will decide
  between variants of equal area.

## With the comparison columns

`make study-compare` adds each variant's figures over its kit
counterparts' from the comparison table (reports/compare.md):

D_cell: worst arc delay after extraction, input transition 0.1225 ns.
Comparison columns: each figure over the kit counterpart's (hd sky130_fd_sc_hd, hs sky130hs), from the comparison table build/compare/table.md (make compare): area, D_cell at the larger load, energy drawn from VPWR per output transition.

| variant | sites | area um2 | area-optimal sites | meets it | D_cell tt_025C_1v80, 0.002924 pF (ns) | arc | D_cell tt_025C_1v80, 0.0171 pF (ns) | arc | D_cell ss_100C_1v60, 0.002924 pF (ns) | arc | D_cell ss_100C_1v60, 0.0171 pF (ns) | arc | area / hd | D_cell tt_025C_1v80, 0.0171 pF / hd | D_cell ss_100C_1v60, 0.0171 pF / hd | energy tt_025C_1v80 / hd | energy ss_100C_1v60 / hd | area / hs | D_cell tt_025C_1v80, 0.0171 pF / hs | D_cell ss_100C_1v60, 0.0171 pF / hs | energy tt_025C_1v80 / hs | energy ss_100C_1v60 / hs |
| --- | ---: | ---: | ---: | --- | ---: | --- | ---: | --- | ---: | --- | ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| imsac__fa_mirror_1_v1 | 17 | 27.1728 | 15 | no: 2 over | 0.4128 | B->SUM negative_unate cell_rise | 0.5351 | B->SUM negative_unate cell_rise | 0.6202 | B->SUM negative_unate cell_rise | 0.7881 | B->SUM negative_unate cell_rise | 1.357 | 0.753 | 0.663 | 1.005 | 1.014 | 0.944 | 1.472 | 1.560 | 0.880 | 0.876 |
| imsac__fa_mirror_1_v2 | 17 | 27.1728 | 15 | no: 2 over | 0.4151 | B->SUM negative_unate cell_rise | 0.5377 | B->SUM negative_unate cell_rise | 0.6242 | B->SUM negative_unate cell_rise | 0.7924 | B->SUM negative_unate cell_rise | 1.357 | 0.756 | 0.666 | 1.005 | 1.014 | 0.944 | 1.479 | 1.568 | 0.880 | 0.876 |
| imsac__fa_tg_1_v1 | 20 | 31.9680 | 15 | no: 5 over | 0.4561 | A->SUM positive_unate cell_fall | 0.5380 | A->SUM negative_unate cell_rise | 0.7046 | A->COUT positive_unate cell_fall | 0.8567 | A->COUT positive_unate cell_fall | 1.597 | 0.757 | 0.720 | 1.225 | 1.228 | 1.111 | 1.480 | 1.696 | 1.072 | 1.062 |
| imsac__fa_tg_1_v2 | 20 | 31.9680 | 15 | no: 5 over | 0.4611 | A->SUM positive_unate cell_fall | 0.5405 | A->SUM negative_unate cell_rise | 0.7037 | A->COUT positive_unate cell_fall | 0.8555 | A->COUT positive_unate cell_fall | 1.597 | 0.760 | 0.720 | 1.232 | 1.236 | 1.111 | 1.487 | 1.694 | 1.079 | 1.068 |
| imsac__ha_1_v1 | 11 | 17.5824 | 10 | no: 1 over | 0.2568 | B->SUM negative_unate cell_rise | 0.3809 | B->SUM negative_unate cell_rise | 0.3735 | A->SUM negative_unate cell_rise | 0.5436 | A->SUM negative_unate cell_rise | 1.405 | 0.896 | 0.833 | 1.032 | 1.038 | 1.100 | 1.466 | 1.558 | 0.927 | 0.925 |
| imsac__ha_1_v2 | 11 | 17.5824 | 10 | no: 1 over | 0.2594 | B->SUM negative_unate cell_rise | 0.3835 | B->SUM negative_unate cell_rise | 0.3771 | A->SUM negative_unate cell_rise | 0.5475 | A->SUM negative_unate cell_rise | 1.405 | 0.902 | 0.839 | 1.036 | 1.042 | 1.100 | 1.476 | 1.570 | 0.931 | 0.930 |

MISS study imsac__fa_mirror_1_v1: 17 sites, the area-optimal site count is 15
MISS study imsac__fa_mirror_1_v2: 17 sites, the area-optimal site count is 15
MISS study imsac__fa_tg_1_v1: 20 sites, the area-optimal site count is 15
MISS study imsac__fa_tg_1_v2: 20 sites, the area-optimal site count is 15
MISS study imsac__ha_1_v1: 11 sites, the area-optimal site count is 10
MISS study imsac__ha_1_v2: 11 sites, the area-optimal site count is 10
pick imsac__fa_mirror_1: imsac__fa_mirror_1_v1 (fewest sites (17), then lower D_cell at tt_025C_1v80 and 0.0171 pF); cells/fa_mirror_1/cell.tcl names it
pick imsac__fa_tg_1: imsac__fa_tg_1_v1 (fewest sites (20), then lower D_cell at tt_025C_1v80 and 0.0171 pF); cells/fa_tg_1/cell.tcl names it
pick imsac__ha_1: imsac__ha_1_v1 (fewest sites (11), then lower D_cell at tt_025C_1v80 and 0.0171 pF); cells/ha_1/cell.tcl names it
