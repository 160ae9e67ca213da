# Study table

Run: `make study` and `make study-check` at commit d8df13b, on this machine
(8 cores). `make study` characterizes each variant after extraction at the
study points (input transition 0.1225 ns; loads 0.002924 and 0.0171 pF) and
writes the table. `make study-check` compares each D_cell with the
hand-written D_cell bench (`cells/fa_mirror_1/dcell.sp`, every arc of the
adder, on the re-simulation's own extraction). All 8 values lay within
0.1 ps of the bench.

D_cell: worst arc delay after extraction, input transition 0.1225 ns.

| variant | sites | area um2 | area-optimal sites | meets it | D_cell tt_025C_1v80, 0.002924 pF (ns) | arc | D_cell tt_025C_1v80, 0.0171 pF (ns) | arc | D_cell ss_100C_1v60, 0.002924 pF (ns) | arc | D_cell ss_100C_1v60, 0.0171 pF (ns) | arc |
| --- | ---: | ---: | ---: | --- | ---: | --- | ---: | --- | ---: | --- | ---: | --- |
| imsac__fa_mirror_1_v1 | 17 | 27.1728 | 15 | no: 2 over | 0.4128 | B->SUM negative_unate cell_rise | 0.5351 | B->SUM negative_unate cell_rise | 0.6202 | B->SUM negative_unate cell_rise | 0.7881 | B->SUM negative_unate cell_rise |
| imsac__fa_mirror_1_v2 | 17 | 27.1728 | 15 | no: 2 over | 0.4151 | B->SUM negative_unate cell_rise | 0.5377 | B->SUM negative_unate cell_rise | 0.6242 | B->SUM negative_unate cell_rise | 0.7924 | B->SUM negative_unate cell_rise |

MISS study imsac__fa_mirror_1_v1: 17 sites, the area-optimal site count is 15
MISS study imsac__fa_mirror_1_v2: 17 sites, the area-optimal site count is 15
pick imsac__fa_mirror_1: imsac__fa_mirror_1_v1 (fewest sites (17), then lower D_cell at tt_025C_1v80 and 0.0171 pF); cells/fa_mirror_1/cell.tcl names it
PASS study: 2 variants tabulated, 2 over their area-optimal site count (listed)

- Area-optimal site count: `reports/bounds.md`. Both variants miss it by 2
  sites; the misses are listed on UNMET.md with their causes.
- D_cell at every corner and load, in both variants, is set by the same
  arc: B -> SUM, negative_unate, cell_rise.
- The pick is provisional: both variants take 17 sites, so the lower D_cell
  at tt and 0.0171 pF decides. v1 is 2.6 ps faster there. The sensitivity
  flow's W (issue 8) will decide between variants of equal area.
