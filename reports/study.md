# Study table

Run: `make -j3 -k study-check compare-check` on the tree of commit 9b400ac
(branch cmp7, main 1d5b42b merged), on this machine (8 cores, at most 3
used): 14 min 22 s wall for everything from the variants' layouts on.
`make study` characterizes each variant after extraction at the study
points (input transition 0.1225 ns; loads 0.002924 and 0.0171 pF) and
writes the table below; it exits 1 on its last line, the pick of ha_1
(see below). Since `study-check` waits on `study`, make built its 12 bench
runs (`-k`) but not its last step, which was then run by hand with make's
own arguments: `tclsh flow/study/check.tcl build/study/table.md` followed
by `CORNER VARIANT build/study/check/CORNER/VARIANT.log` for both corners
and the six variants. It printed "PASS study-check: 24 D_cell values
within tolerance of the bench"; every value lay within 0.2 ps of the
bench. The benches are the hand-written D_cell benches of the variants'
bases (`cells/fa_mirror_1/dcell.sp`, every arc of the full adder, 36
delays a load, which fa_tg_1 names as its `dcell` since it has the same
ports and logic; `cells/ha_1/dcell.sp`, every arc of the half adder, 12
delays a load), run on the re-simulation's own extraction.

Rerun after main d4e7635 was merged (fa_tg_1's variants read their shared
strips from cells/fa_tg_1/strips.tcl): `make -j3 -k study-check
compare-check` on the tree of commit cce3bdc, 6 min 0 s wall (fa_tg_1's
variants laid out, extracted and run again), then the check by hand as
above ("PASS study-check: 24 D_cell values") and `make study-compare`.
Every line of both tables below came out the same.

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
FAIL study: imsac__ha_1 is drawn as ha_1_v2, but the pick is ha_1_v1 (fewest sites (11), then lower D_cell at tt_025C_1v80 and 0.0171 pF)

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
- **ha_1: the pick fails.** With main's strip.tcl fix (1d5b42b: the pfet
  contacts of xn and nab joined in met1, where before only their labels'
  name joined them), v1 is 2.6 ps faster than v2 at tt and 0.0171 pF
  (0.3809 against 0.3835 ns), so the rule picks v1, while
  cells/ha_1/cell.tcl names v2 (picked at 7b3b51a, when v2 was 0.4 ps
  faster on the label-joined extraction). The layout is not changed on
  this branch; the choice is the lead's. `make study`, `make
  study-compare` and the test cases report.study, gate.study.check and
  report.study.compare fail on this line until it is made.

## With the comparison columns

`make study-compare` (same tree; exits 1 on the ha_1 pick as above) adds
each variant's figures over its kit counterparts' from the comparison
table (reports/compare.md):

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
FAIL study: imsac__ha_1 is drawn as ha_1_v2, but the pick is ha_1_v1 (fewest sites (11), then lower D_cell at tt_025C_1v80 and 0.0171 pF)
