# Study table

Run: `make study` and `make study-check` at commit 135adf8, on this machine
(8 cores). `make study` characterizes each variant after extraction at the
study points (input transition 0.1225 ns; loads 0.002924 and 0.0171 pF) and
writes the table. `make study-check` compares each D_cell with the
hand-written D_cell bench of the variant's base (`cells/fa_mirror_1/dcell.sp`,
every arc of the full adder, 36 delays a load; `cells/ha_1/dcell.sp`, every
arc of the half adder, 12 delays a load), on the re-simulation's own
extraction. All 16 values lay within 0.1 ps of the bench.

D_cell: worst arc delay after extraction, input transition 0.1225 ns.

| variant | sites | area um2 | area-optimal sites | meets it | D_cell tt_025C_1v80, 0.002924 pF (ns) | arc | D_cell tt_025C_1v80, 0.0171 pF (ns) | arc | D_cell ss_100C_1v60, 0.002924 pF (ns) | arc | D_cell ss_100C_1v60, 0.0171 pF (ns) | arc |
| --- | ---: | ---: | ---: | --- | ---: | --- | ---: | --- | ---: | --- | ---: | --- |
| imsac__fa_mirror_1_v1 | 17 | 27.1728 | 15 | no: 2 over | 0.4128 | B->SUM negative_unate cell_rise | 0.5351 | B->SUM negative_unate cell_rise | 0.6202 | B->SUM negative_unate cell_rise | 0.7881 | B->SUM negative_unate cell_rise |
| imsac__fa_mirror_1_v2 | 17 | 27.1728 | 15 | no: 2 over | 0.4151 | B->SUM negative_unate cell_rise | 0.5377 | B->SUM negative_unate cell_rise | 0.6242 | B->SUM negative_unate cell_rise | 0.7924 | B->SUM negative_unate cell_rise |
| imsac__ha_1_v1 | 11 | 17.5824 | 10 | no: 1 over | 0.2512 | B->SUM negative_unate cell_rise | 0.3750 | B->SUM negative_unate cell_rise | 0.3639 | A->SUM negative_unate cell_rise | 0.5336 | A->SUM negative_unate cell_rise |
| imsac__ha_1_v2 | 11 | 17.5824 | 10 | no: 1 over | 0.2509 | B->SUM negative_unate cell_rise | 0.3746 | B->SUM negative_unate cell_rise | 0.3633 | A->SUM negative_unate cell_rise | 0.5329 | A->SUM negative_unate cell_rise |

MISS study imsac__fa_mirror_1_v1: 17 sites, the area-optimal site count is 15
MISS study imsac__fa_mirror_1_v2: 17 sites, the area-optimal site count is 15
MISS study imsac__ha_1_v1: 11 sites, the area-optimal site count is 10
MISS study imsac__ha_1_v2: 11 sites, the area-optimal site count is 10
pick imsac__fa_mirror_1: imsac__fa_mirror_1_v1 (fewest sites (17), then lower D_cell at tt_025C_1v80 and 0.0171 pF); cells/fa_mirror_1/cell.tcl names it
pick imsac__ha_1: imsac__ha_1_v2 (fewest sites (11), then lower D_cell at tt_025C_1v80 and 0.0171 pF); cells/ha_1/cell.tcl names it

- Area-optimal site count: `reports/bounds.md`. The full adder's variants
  miss it by 2 sites, the half adder's by 1; the misses are listed on
  UNMET.md with their causes.
- D_cell of the full adder, at every corner and load, in both variants, is
  set by the same arc: B -> SUM, negative_unate, cell_rise. The half
  adder's is B -> SUM at tt and A -> SUM at ss, negative_unate, cell_rise
  (SUM rising through the OAI21's series pfets and the SUM inverter).
- The picks are provisional: each base's variants take equal sites, so the
  lower D_cell at tt and 0.0171 pF decides: fa_mirror_1_v1 is 2.6 ps faster
  than v2, ha_1_v2 0.4 ps faster than v1. The sensitivity flow's W (issue
  8) will decide between variants of equal area.
