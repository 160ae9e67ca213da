# CI cost

Every figure below is read from timing lines that the run printed itself:
`flow/timed_shell`, the Makefile's SHELL, prints the wall and CPU time
(user and system time of every process the line waited for) of every make
recipe line, and `tests/run.tcl` wraps each case the same way; at the end
of the run `tests/cost.tcl` sums them into the tables printed here (the
phases by the runner's own clock; the make steps; the steps by cell and
corner; the longest cases). Each run: `.ci/run` on a fresh clone with an
empty HOME, on this machine (8 cores, 24 GiB), its wall time from the
shell's clock around `.ci/run` (apt included).

## Summary

| run | commit | cases | wall | CPU s | tree phase wall s | copies phase wall s |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| before, 8 cores | 5704955 (the tree of cd580ea with the timing lines) | 724 passed, 0 failed, 1 listed miss | 65 min 43 s (3943 s) | 11449 | 2901 | 1040 |
| after, 8 cores | f6f136e | 770 passed, 0 failed, 1 listed miss | 19 min 4 s (1144 s) | 5272 | 1016 | 126 |
| after, 8 cores | d2aa960 | 770 passed, 0 failed, 1 listed miss | 16 min 18 s (978 s) | 5066 | 858 | 118 |
| with the sensitivity flow (issue 8), 8 cores | 700d63c | 896 passed, 0 failed, 1 listed miss | 15 min 47 s (947 s) | 4451 | 838 | 107 |
| with the sensitivity flow, 8 cores | eea6ef7 | 896 passed, 0 failed, 1 listed miss | 19 min 4 s (1144 s) | 5635 | 999 | 141 |
| issue 14 (the adders redrawn, the drive check), 8 cores | 7b34b83 | 958 passed, 0 failed, 1 listed miss | 17 min 38 s (1058 s) | 5100 | 922 | 133 |
| issue 14, last run (documents only after 7b34b83), 8 cores | f8d529e | 958 passed, 0 failed, 1 listed miss | 19 min 20 s (1160 s) | 5733 | 1032 | 125 |
| issues 21-24 (the DRC rows, the screen, each corner's Liberty), 8 cores, a slower machine | 7f30fd0 | 1011 passed, 0 failed, 3 listed misses | 27 min 25 s (1645 s) | 7738 | 1380 | 260 |
| issues 21-24, 8 cores, a machine about 2.9 times slower | 6b6828c | 1011 passed, 0 failed, 3 listed misses | 51 min 53 s (3113 s) | 17015 | 2617 | 488 |
| issues 21-24, last run (words and one check's loops after 6b6828c), 8 cores, a machine about 2.4 times slower | 45907c5 | 1011 passed, 0 failed, 3 listed misses | 54 min 51 s (3291 s) | 17810 | 2867 | 417 |
| issues 27 and 28 (the Liberty area gate, the sim gate's read-back), 8 cores, a machine about 2.4 times slower | 008c4fc | 1074 passed, 0 failed, 3 listed misses | 49 min 36 s (2976 s) | 15930 | 2476 | 493 |
| issues 27 and 28, last run (the reference run held to the name too after 008c4fc), 8 cores, a machine 2.0 to 2.5 times slower | 02d27b2 | 1076 passed, 0 failed, 3 listed misses | 54 min 18 s (3258 s) | 16945 | 2734 | 518 |
| after, 4 cores (`taskset -c 0-3`) | d2aa960 | 770 passed, 0 failed, 1 listed miss | 22 min 3 s (1323 s) | 4146 | 1145 | 175 |

The before run shared the machine with other flow runs (niced, load 10 to
17 on 8 cores) for most of its length: its wall times, and to a lesser
degree its CPU times, are higher than an idle machine gives; the last
landing's note gave 27 min 14 s for the same cases at cd580ea. The run at
f6f136e shared it with one niced characterization for its first minutes;
the runs at d2aa960 had the machine to themselves. On 4 cores the
first case, `make signoff-inputs`, took 806 s wall and 3106 s CPU (the CPU
figures of the 8-core runs are higher; these runs did not measure why). d2aa960 differs from
f6f136e in the study's time step (1.82 ps at most, so that the study check
resolves its 0.5 ps; study characterization 313 s CPU against 290 s) and
in documents.

The runs at 7f30fd0 and 6b6828c ran the same work at different machine
speeds. One single-threaded command timed before each run, the screen's
ngspice session on the case c-screen-order (`time tclsh
flow/sensitivity/session.tcl -definition
tests/fixtures/c-screen-order/definition.tcl chk9
tests/fixtures/c-screen-order/netlist.spice /tmp/p`), took 18.6 s on the
morning of 19 December, 25.7 s just before the run at 7f30fd0, and 49.3 s
before and 54.5 s after the run at 6b6828c, and 44.6 s after the run at
45907c5 (`make signoff-inputs` there 13760 CPU s); `make signoff-inputs`, the
same simulations each time, took 5058 CPU s in the first run and 12470 in
the second. The run at 6b6828c is over the 20 minutes kept for growth
(within the specification's hour); scaled by the probe (18.6 / 54.5) it
would be about 18 min, a projection, not a measurement. Its other tree
cases, 828 of them run one after another, took 930 s of its 2617 s tree
phase; running them side by side is the next saving, not yet made.

The run at 008c4fc (issues 27 and 28) ran with the probe at 44.0 s before
and 45.6 s after it. Its `make signoff-inputs` took 1516 s wall and 11277
CPU s, `make gds pex` 4 s; the other 886 tree cases 956 s, one after another. The cases these
issues added cost: `make lib-area` 72 s in the tree (32 shell lines; each
run of flow/check/liberty_area.tcl reads both Liberty files with the
project's Tcl reader, about 5 s), the two reference runs of the functional
simulation 19 s, and the three copies that run `make sim` off their corner
(fault.sim.ss_at_tt_models, ss_at_25C, supply_1v80) 91 to 97 s wall each,
side by side with the other copies (about 40 s for the three together on
an otherwise idle machine). Scaled by the probe (18.6 / 44.8), the run
would be about 21 min, a projection, not a measurement. The fresh-clone run
before it, at 6f47c95 (the same cases less two fixes), took 44 min 35 s
and failed 3 cases (the README's template table, and the two copies that
damage the Liberty writer, which ran `make library-lib lib-area` as one
make, so lib-area read lib/ before the copy into it).
The last run, at 02d27b2 (two more cases: the reference run's own
temperature and supply), took 54 min 18 s; its `make signoff-inputs` 1672 s
wall and 12231 CPU s, against 1516 and 11277 at 008c4fc for the same
simulations: the machine was slower again (the probe 45.6 s before the run,
36.1 s after).

## What changed the cost

- Characterization once per cell and corner: one make target per ngspice
  run (corner, cell, related pin; a leakage run per corner and cell), a
  data target per cell and corner, a merge per corner; a change to one cell
  re-characterizes that cell. Each index point has its own window and
  largest step, and each edge runs from the DC operating point: the
  library's characterization took 1626 s CPU in the before run (one target,
  both corners) and 757 s after (the `char` targets of every cell and corner, in the tree).
- Copies start from the tree's build folder (every file's time kept) and
  their makes share the job slots through one jobserver: the copies'
  CPU went from 4143 s to 816 s, their phase from 1040 s to 118 s.
- One run of each D_cell deck: study-check reads `make compare`'s run
  (study/check: 1156 s CPU before, none after); the D_cell benches run each
  edge in an instance of its own from the DC operating point and stop at
  5 ns (compare: 1357 s CPU before, 1049 s after).
- Every simulation side by side: the first case (`make signoff-inputs`)
  builds every file the gates read in one make at -j8 (507 s wall, 3825 s
  CPU: 7.5 cores busy on average).
- A make parse ran about 240 tclsh processes; make now reads the cells' and
  the comparison's maps in one call each.
- `make block-cells` read the DEF's COMPONENTS section with a non-greedy
  regexp for 37 s; it reads it by index now (0.2 s).
- Added cost: re-simulation of every timing group (resim: 343 s CPU before,
  415 s after) and the per-cell LVS verdict before characterization.

## Characterization CPU per cell and corner (a benchmark, not a timed test)

Before: the old characterizer's own lines in the before run give each
pin's wall time (one thread a run, but on a loaded machine: the runs' sum
was 3337 s of wall against 1626 s of CPU for the whole target); the CPU of
the tt corner was measured apart on the old decks (inv_1 at ss too), on a
busy machine. After: the `char` rows of the run at d2aa960.

| cell | corner | before: ngspice wall, sum over pins (run at 5704955) | before: CPU s, measured apart | after: CPU s (d2aa960) |
| --- | --- | ---: | ---: | ---: |
| fa_mirror_1 | tt_025C_1v80 | 699.7 | 404 | 178 |
| fa_mirror_1 | ss_100C_1v60 | 646.9 | not measured | 179 |
| fa_tg_1 | tt_025C_1v80 | 583.4 | 390 | 153 |
| fa_tg_1 | ss_100C_1v60 | 486.1 | not measured | 150 |
| ha_1 | tt_025C_1v80 | 115.8 | 77 | 38 |
| ha_1 | ss_100C_1v60 | 126.9 | not measured | 38 |
| inv_1 | tt_025C_1v80 | 18.1 | 11 | 10 |
| inv_1 | ss_100C_1v60 | 17.3 | 8.1 | 11 |

The after figures include each cell's own leakage run (the before column
leaves out the shared leakage run of each corner, 16 s wall).

## Projection: twelve cells with their variants and the sensitivity flow at one corner

From the run at d2aa960 (unit costs in CPU s, both corners unless said):

| part | unit cost, measured | assumed for the twelve cells | CPU s |
| --- | --- | --- | ---: |
| today's run | 5066 CPU s; `signoff-inputs` 507 s wall at 7.5 cores; the other tree cases 349 s wall; copies 118 s | | 5066 |
| fa_xnor_1 with two variants | a full adder with two variants: characterization 330, study 125, compare 310, compare-check 305, resim 175 | one more such adder (the kit's fa_1 rows are already run) | 1250 |
| maj3_1, xor3_1 | half a full adder's characterization and re-simulation; one imsac and two kit rows in compare and compare-check | 570 each | 1140 |
| buf_2, the tie cell, fill_1, fill_2 | inv_1: characterization 21, compare and check 18, resim 12 | 100 for buf_2, 60 for the other three | 160 |
| layout, DRC, LVS of 7 cells and 2 variants | about 15 a cell | | 140 |
| planted faults of the new cells | a `fault.sim` copy 44, another copy about 10 | 10 of each | 540 |
| sensitivity flow at tt | the two-load D_cell deck of a full adder: 47.7 s of transient analysis, 42 s of set-up (log of `make compare`) | one ngspice session per variant (6 full-adder, 2 half-adder variants); 36 transients each (about 20 nets screened, 15 pairs among 6 screened nets, the base) at one load: 24 s a full adder, 4 s a half adder | 5840 |

Wall: `signoff-inputs` would grow from 3825 to about 12,300 CPU s (every
part above but the copies), about 1,640 s at 7.5 cores, the longest
sensitivity session (42 + 36 x 24 s = 906 s) fitting inside it; the other
tree cases about 440 s (a quarter more cases); the copies about 160 s. In
all about 2,240 s, 37 min, within the 45 min asked. The sensitivity flow's
unit cost is an assumption until issue 8 builds it: with the two-load
deck and no screen (every net pair of a full adder, about 190) it would
not fit.

Measured at 700d63c (issue 8 built the flow): one session per variant of
35 to 42 runs of a one-load deck that holds only the critical arcs after
its first run, 92 to 94 CPU s a mirror-adder variant, 54 a
transmission-gate one, 20 to 21 a half-adder one (336 s for the six
variants), and the independent check's benches 235 s; its test cases
(the Miller and two-arc sessions, in the tree and in copies) about 180 s.
In place of the assumed 5840 s, the eight adder variants of the whole
library would take about 730 s (fa_xnor_1's two at a full adder's cost),
which brings the projection from 37 to about 26 min. `signoff-inputs`
took 439 s wall and 3317 CPU s in that run, the longest session (93 s)
inside it. The whole run: 15 min 47 s wall (947 s from the shell's clock,
`.ci/run` with apt).

## After: d2aa960, 8 cores

### Phases

| phase | cases | wall s (the runner's clock) | wall s, sum over cases | cpu s, sum over cases |
| --- | ---: | ---: | ---: | ---: |
| tree | 629 | 858 | 854 | 4200 |
| copies | 142 | 118 | 708 | 816 |

### Make steps

The rows below, summed over cells and corners.

| step | shell lines | tree wall s | tree cpu s | copies wall s | copies cpu s |
| --- | ---: | ---: | ---: | ---: | ---: |
| block | 5 | 25 | 31 | 0 | 0 |
| block-cells | 1 | 0 | 0 | 0 | 0 |
| block-constraints | 1 | 0 | 0 | 0 | 0 |
| block-drc-klayout | 1 | 0 | 0 | 0 | 0 |
| block-drc-magic | 1 | 0 | 0 | 0 | 0 |
| block-drt | 1 | 0 | 0 | 0 | 0 |
| block-lvs | 1 | 0 | 0 | 0 | 0 |
| block-timing | 1 | 0 | 0 | 0 | 0 |
| block/drc | 3 | 8 | 8 | 0 | 0 |
| block/lvs | 2 | 38 | 38 | 0 | 0 |
| block/timing | 9 | 1 | 1 | 0 | 0 |
| cdl | 2 | 0 | 0 | 0 | 0 |
| char | 87 | 767 | 757 | 50 | 50 |
| compare | 159 | 1054 | 1049 | 0 | 0 |
| compare-check | 1 | 0 | 0 | 0 | 0 |
| compare/check | 169 | 1121 | 1118 | 0 | 0 |
| compare/extract | 18 | 15 | 15 | 0 | 0 |
| devices | 2 | 0 | 0 | 0 | 0 |
| drc-klayout | 4 | 0 | 0 | 0 | 0 |
| drc-magic | 6 | 0 | 0 | 0 | 0 |
| gds | 145 | 9 | 9 | 97 | 81 |
| kit-header | 4 | 3 | 3 | 7 | 7 |
| lef | 5 | 0 | 0 | 0 | 0 |
| lef-pins | 5 | 0 | 0 | 1 | 1 |
| lib | 2 | 0 | 0 | 0 | 0 |
| lib-sta | 2 | 0 | 0 | 0 | 0 |
| library-verilog | 4 | 0 | 0 | 0 | 0 |
| lvs | 568 | 10 | 10 | 27 | 26 |
| lvs-tolerance | 5 | 0 | 0 | 0 | 0 |
| pex | 50 | 5 | 5 | 8 | 6 |
| regen-blackbox | 3 | 0 | 0 | 0 | 0 |
| regen-cdl | 3 | 0 | 0 | 0 | 0 |
| regen-lef | 3 | 0 | 0 | 0 | 0 |
| regen-lib | 3 | 15 | 15 | 0 | 0 |
| regen-tlef | 3 | 0 | 0 | 0 | 0 |
| regen-verilog | 5 | 0 | 0 | 0 | 0 |
| resim | 64 | 417 | 415 | 16 | 16 |
| resim/extract | 57 | 4 | 4 | 5 | 5 |
| resim/nokit_025C_1v80 | 8 | 0 | 0 | 0 | 0 |
| resim/nokit_corner | 8 | 0 | 0 | 0 | 0 |
| rows | 139 | 98 | 95 | 67 | 61 |
| sim | 34 | 15 | 30 | 395 | 443 |
| study | 1 | 2 | 2 | 0 | 0 |
| study-check | 8 | 2 | 2 | 10 | 8 |
| study-compare | 1 | 2 | 2 | 0 | 0 |
| study/char | 100 | 314 | 313 | 0 | 0 |
| study/lib | 2 | 0 | 0 | 0 | 0 |
| template-check | 43 | 1 | 1 | 4 | 4 |
| tests/lvs_signed | 15 | 2 | 2 | 0 | 0 |
| tests/verilog.garbled | 1 | 0 | 0 | 0 | 0 |
| tests/verilog.missing_arc | 1 | 0 | 0 | 0 | 0 |
| tests/verilog.offgrid | 1 | 0 | 0 | 0 | 0 |
| tests/verilog.pair_a | 1 | 0 | 0 | 0 | 0 |
| tests/verilog.pair_b | 1 | 0 | 0 | 0 | 0 |
| verilog | 45 | 4 | 4 | 16 | 16 |
| views-openroad | 18 | 2 | 3 | 0 | 0 |
| views-yosys | 1 | 0 | 0 | 0 | 0 |
| worst-arc | 1 | 3 | 3 | 0 | 0 |
| xor | 51 | 15 | 15 | 0 | 0 |

### Characterization, study, comparison and re-simulation by cell and corner

| step | cell | corner | shell lines | tree wall s | tree cpu s | copies wall s | copies cpu s |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: |
| char | imsac__fa_mirror_1 | ss_100C_1v60 | 10 | 183 | 179 | 1 | 1 |
| char | imsac__fa_mirror_1 | tt_025C_1v80 | 10 | 178 | 178 | 0 | 0 |
| char | imsac__fa_tg_1 | ss_100C_1v60 | 9 | 153 | 150 | 0 | 0 |
| char | imsac__fa_tg_1 | tt_025C_1v80 | 9 | 154 | 153 | 0 | 0 |
| char | imsac__ha_1 | ss_100C_1v60 | 7 | 39 | 38 | 0 | 0 |
| char | imsac__ha_1 | tt_025C_1v80 | 7 | 38 | 38 | 0 | 0 |
| char | imsac__inv_1 | ss_100C_1v60 | 15 | 11 | 11 | 20 | 20 |
| char | imsac__inv_1 | tt_025C_1v80 | 20 | 10 | 10 | 29 | 29 |
| compare | imsac__fa_mirror_1_v1 | ss_100C_1v60 | 6 | 89 | 88 | 0 | 0 |
| compare | imsac__fa_mirror_1_v1 | tt_025C_1v80 | 6 | 90 | 90 | 0 | 0 |
| compare | imsac__fa_mirror_1_v2 | ss_100C_1v60 | 6 | 90 | 89 | 0 | 0 |
| compare | imsac__fa_mirror_1_v2 | tt_025C_1v80 | 6 | 93 | 93 | 0 | 0 |
| compare | imsac__fa_tg_1_v1 | ss_100C_1v60 | 6 | 64 | 63 | 0 | 0 |
| compare | imsac__fa_tg_1_v1 | tt_025C_1v80 | 6 | 66 | 65 | 0 | 0 |
| compare | imsac__fa_tg_1_v2 | ss_100C_1v60 | 6 | 69 | 69 | 0 | 0 |
| compare | imsac__fa_tg_1_v2 | tt_025C_1v80 | 6 | 68 | 67 | 0 | 0 |
| compare | imsac__ha_1_v1 | ss_100C_1v60 | 6 | 8 | 8 | 0 | 0 |
| compare | imsac__ha_1_v1 | tt_025C_1v80 | 6 | 12 | 12 | 0 | 0 |
| compare | imsac__ha_1_v2 | ss_100C_1v60 | 6 | 8 | 8 | 0 | 0 |
| compare | imsac__ha_1_v2 | tt_025C_1v80 | 6 | 11 | 11 | 0 | 0 |
| compare | imsac__inv_1 | ss_100C_1v60 | 6 | 4 | 4 | 0 | 0 |
| compare | imsac__inv_1 | tt_025C_1v80 | 6 | 5 | 5 | 0 | 0 |
| compare | sky130_fd_sc_hd__fa_1 | ss_100C_1v60 | 6 | 77 | 77 | 0 | 0 |
| compare | sky130_fd_sc_hd__fa_1 | tt_025C_1v80 | 6 | 79 | 78 | 0 | 0 |
| compare | sky130_fd_sc_hd__ha_1 | ss_100C_1v60 | 6 | 8 | 8 | 0 | 0 |
| compare | sky130_fd_sc_hd__ha_1 | tt_025C_1v80 | 6 | 9 | 9 | 0 | 0 |
| compare | sky130_fd_sc_hd__inv_1 | ss_100C_1v60 | 6 | 4 | 4 | 0 | 0 |
| compare | sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 6 | 4 | 4 | 0 | 0 |
| compare | sky130_fd_sc_hs__fa_1 | ss_100C_1v60 | 6 | 87 | 87 | 0 | 0 |
| compare | sky130_fd_sc_hs__fa_1 | tt_025C_1v80 | 6 | 76 | 76 | 0 | 0 |
| compare | sky130_fd_sc_hs__ha_1 | ss_100C_1v60 | 6 | 9 | 9 | 0 | 0 |
| compare | sky130_fd_sc_hs__ha_1 | tt_025C_1v80 | 6 | 9 | 9 | 0 | 0 |
| compare | sky130_fd_sc_hs__inv_1 | ss_100C_1v60 | 6 | 5 | 5 | 0 | 0 |
| compare | sky130_fd_sc_hs__inv_1 | tt_025C_1v80 | 6 | 4 | 4 | 0 | 0 |
| compare/check | imsac__fa_mirror_1_v1 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | imsac__fa_mirror_1_v1 | ss_100C_1v60 | 5 | 96 | 96 | 0 | 0 |
| compare/check | imsac__fa_mirror_1_v1 | tt_025C_1v80 | 5 | 101 | 101 | 0 | 0 |
| compare/check | imsac__fa_mirror_1_v2 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | imsac__fa_mirror_1_v2 | ss_100C_1v60 | 5 | 83 | 82 | 0 | 0 |
| compare/check | imsac__fa_mirror_1_v2 | tt_025C_1v80 | 5 | 81 | 81 | 0 | 0 |
| compare/check | imsac__fa_tg_1_v1 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | imsac__fa_tg_1_v1 | ss_100C_1v60 | 5 | 57 | 57 | 0 | 0 |
| compare/check | imsac__fa_tg_1_v1 | tt_025C_1v80 | 5 | 61 | 61 | 0 | 0 |
| compare/check | imsac__fa_tg_1_v2 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | imsac__fa_tg_1_v2 | ss_100C_1v60 | 5 | 69 | 69 | 0 | 0 |
| compare/check | imsac__fa_tg_1_v2 | tt_025C_1v80 | 5 | 63 | 63 | 0 | 0 |
| compare/check | imsac__ha_1_v1 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | imsac__ha_1_v1 | ss_100C_1v60 | 5 | 11 | 11 | 0 | 0 |
| compare/check | imsac__ha_1_v1 | tt_025C_1v80 | 5 | 14 | 14 | 0 | 0 |
| compare/check | imsac__ha_1_v2 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | imsac__ha_1_v2 | ss_100C_1v60 | 5 | 11 | 11 | 0 | 0 |
| compare/check | imsac__ha_1_v2 | tt_025C_1v80 | 5 | 15 | 15 | 0 | 0 |
| compare/check | imsac__inv_1 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | imsac__inv_1 | ss_100C_1v60 | 5 | 4 | 4 | 0 | 0 |
| compare/check | imsac__inv_1 | tt_025C_1v80 | 5 | 5 | 5 | 0 | 0 |
| compare/check | sky130_fd_sc_hd__fa_1 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | sky130_fd_sc_hd__fa_1 | ss_100C_1v60 | 5 | 125 | 124 | 0 | 0 |
| compare/check | sky130_fd_sc_hd__fa_1 | tt_025C_1v80 | 5 | 72 | 72 | 0 | 0 |
| compare/check | sky130_fd_sc_hd__ha_1 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | sky130_fd_sc_hd__ha_1 | ss_100C_1v60 | 5 | 11 | 11 | 0 | 0 |
| compare/check | sky130_fd_sc_hd__ha_1 | tt_025C_1v80 | 5 | 13 | 13 | 0 | 0 |
| compare/check | sky130_fd_sc_hd__inv_1 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | sky130_fd_sc_hd__inv_1 | ss_100C_1v60 | 5 | 4 | 4 | 0 | 0 |
| compare/check | sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 5 | 6 | 5 | 0 | 0 |
| compare/check | sky130_fd_sc_hs__fa_1 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | sky130_fd_sc_hs__fa_1 | ss_100C_1v60 | 5 | 113 | 112 | 0 | 0 |
| compare/check | sky130_fd_sc_hs__fa_1 | tt_025C_1v80 | 5 | 70 | 70 | 0 | 0 |
| compare/check | sky130_fd_sc_hs__ha_1 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | sky130_fd_sc_hs__ha_1 | ss_100C_1v60 | 5 | 12 | 11 | 0 | 0 |
| compare/check | sky130_fd_sc_hs__ha_1 | tt_025C_1v80 | 5 | 11 | 11 | 0 | 0 |
| compare/check | sky130_fd_sc_hs__inv_1 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | sky130_fd_sc_hs__inv_1 | ss_100C_1v60 | 5 | 4 | 4 | 0 | 0 |
| compare/check | sky130_fd_sc_hs__inv_1 | tt_025C_1v80 | 5 | 6 | 6 | 0 | 0 |
| resim | imsac__fa_mirror_1 | ss_100C_1v60 | 5 | 69 | 68 | 0 | 0 |
| resim | imsac__fa_mirror_1 | tt_025C_1v80 | 5 | 97 | 97 | 0 | 0 |
| resim | imsac__fa_tg_1 | ss_100C_1v60 | 5 | 69 | 69 | 0 | 0 |
| resim | imsac__fa_tg_1 | tt_025C_1v80 | 5 | 113 | 113 | 0 | 0 |
| resim | imsac__ha_1 | ss_100C_1v60 | 5 | 12 | 12 | 0 | 0 |
| resim | imsac__ha_1 | tt_025C_1v80 | 5 | 15 | 15 | 0 | 0 |
| resim | imsac__inv_1 | ss_100C_1v60 | 10 | 6 | 6 | 5 | 5 |
| resim | imsac__inv_1 | tt_025C_1v80 | 10 | 6 | 6 | 5 | 5 |
| study/char | imsac__fa_mirror_1_v1 | ss_100C_1v60 | 9 | 31 | 31 | 0 | 0 |
| study/char | imsac__fa_mirror_1_v1 | tt_025C_1v80 | 9 | 36 | 36 | 0 | 0 |
| study/char | imsac__fa_mirror_1_v2 | ss_100C_1v60 | 9 | 33 | 33 | 0 | 0 |
| study/char | imsac__fa_mirror_1_v2 | tt_025C_1v80 | 9 | 33 | 33 | 0 | 0 |
| study/char | imsac__fa_tg_1_v1 | ss_100C_1v60 | 9 | 30 | 29 | 0 | 0 |
| study/char | imsac__fa_tg_1_v1 | tt_025C_1v80 | 9 | 28 | 28 | 0 | 0 |
| study/char | imsac__fa_tg_1_v2 | ss_100C_1v60 | 9 | 31 | 31 | 0 | 0 |
| study/char | imsac__fa_tg_1_v2 | tt_025C_1v80 | 9 | 29 | 29 | 0 | 0 |
| study/char | imsac__ha_1_v1 | ss_100C_1v60 | 7 | 16 | 16 | 0 | 0 |
| study/char | imsac__ha_1_v1 | tt_025C_1v80 | 7 | 15 | 15 | 0 | 0 |
| study/char | imsac__ha_1_v2 | ss_100C_1v60 | 7 | 16 | 16 | 0 | 0 |
| study/char | imsac__ha_1_v2 | tt_025C_1v80 | 7 | 16 | 16 | 0 | 0 |

### The 30 longest cases

| case | phase | wall s | cpu s |
| --- | --- | ---: | ---: |
| build.signoff_inputs | tree | 507 | 3825 |
| fault.sim.tg_v1_abar_cut | copies | 45 | 46 |
| fault.sim.tg_v2_abar_cut | copies | 44 | 45 |
| fault.sim.inv_1_output_cut | copies | 44 | 46 |
| fault.sim.tap_nwell_tie_removed | copies | 43 | 44 |
| fault.sim.fa_v1_cbar_cut | copies | 43 | 44 |
| fault.sim.fa_v2_cbar_cut | copies | 42 | 43 |
| fault.sim.tap_substrate_tie_removed | copies | 41 | 40 |
| fault.sim.tap_rails_shorted | copies | 39 | 40 |
| block.lvs.ports_not_set | copies | 39 | 39 |
| fault.sim.ha_v1_xn_cut | copies | 27 | 39 |
| fault.sim.ha_v2_xn_cut | copies | 25 | 37 |
| fault.sim.model_buffer | copies | 22 | 35 |
| char.resim.ss_as_tt | copies | 18 | 35 |
| gate.sim | tree | 15 | 30 |
| limit.template.nfet_min_width | copies | 11 | 10 |
| char.resim.pex_no_caps | copies | 10 | 22 |
| template_check.nsdm_split_up | copies | 10 | 7 |
| template_check.tap_psdm_top_up | copies | 10 | 8 |
| template_check.nsdm_split_down | copies | 9 | 7 |
| fault.drc.klayout.li_spacing | copies | 7 | 9 |
| gate.char.regen | tree | 7 | 7 |
| char.settled.short_window | copies | 6 | 12 |
| block.drc_klayout.sliver | tree | 6 | 6 |
| fault.drc.magic.style_misspelt | copies | 5 | 8 |
| char.regen.real_garbled | tree | 5 | 5 |
| limit.drc.li_spacing_at_rule | copies | 5 | 8 |
| template_check.met1_rail_narrow | copies | 5 | 8 |
| template_check.tap_psdm_top_down | copies | 5 | 8 |
| template_check.nwell_bottom_up | copies | 5 | 8 |


## Before: 5704955, 8 cores

### Phases

| phase | cases | wall s (the runner's clock) | wall s, sum over cases | cpu s, sum over cases |
| --- | ---: | ---: | ---: | ---: |
| tree | 594 | 2901 | 2896 | 7291 |
| copies | 131 | 1040 | 7474 | 4143 |

### Make steps

The rows below, summed over cells and corners.

| step | shell lines | tree wall s | tree cpu s | copies wall s | copies cpu s |
| --- | ---: | ---: | ---: | ---: | ---: |
| block | 5 | 25 | 33 | 0 | 0 |
| block-cells | 1 | 36 | 36 | 0 | 0 |
| block-constraints | 1 | 0 | 0 | 0 | 0 |
| block-drc-klayout | 1 | 0 | 0 | 0 | 0 |
| block-drc-magic | 1 | 0 | 0 | 0 | 0 |
| block-drt | 1 | 0 | 0 | 0 | 0 |
| block-lvs | 1 | 0 | 0 | 0 | 0 |
| block-timing | 1 | 0 | 0 | 0 | 0 |
| block/drc | 3 | 9 | 9 | 0 | 0 |
| block/lvs | 2 | 45 | 45 | 0 | 0 |
| block/timing | 9 | 1 | 1 | 0 | 0 |
| cdl | 4 | 0 | 0 | 0 | 0 |
| compare | 159 | 4042 | 1357 | 0 | 0 |
| compare-check | 1 | 0 | 0 | 0 | 0 |
| compare/check | 169 | 2512 | 1507 | 0 | 0 |
| compare/extract | 18 | 58 | 16 | 0 | 0 |
| devices | 2 | 0 | 0 | 0 | 0 |
| drc-klayout | 4 | 0 | 0 | 0 | 0 |
| drc-magic | 6 | 0 | 0 | 0 | 0 |
| gds | 4174 | 37 | 25 | 1664 | 621 |
| kit-header | 4 | 4 | 4 | 35 | 7 |
| lef | 15 | 0 | 0 | 5 | 1 |
| lef-pins | 5 | 0 | 0 | 3 | 1 |
| lib | 4 | 388 | 1626 | 824 | 1273 |
| lib-sta | 2 | 0 | 0 | 0 | 0 |
| library-verilog | 4 | 0 | 0 | 0 | 0 |
| lvs | 5093 | 25 | 10 | 965 | 353 |
| lvs-tolerance | 5 | 0 | 0 | 0 | 0 |
| pex | 246 | 10 | 5 | 107 | 51 |
| regen-blackbox | 3 | 0 | 0 | 0 | 0 |
| regen-cdl | 3 | 0 | 0 | 0 | 0 |
| regen-lef | 3 | 0 | 0 | 0 | 0 |
| regen-lib | 3 | 16 | 16 | 0 | 0 |
| regen-tlef | 3 | 0 | 0 | 0 | 0 |
| regen-verilog | 5 | 0 | 0 | 0 | 0 |
| resim | 92 | 350 | 343 | 535 | 184 |
| resim/extract | 54 | 11 | 4 | 21 | 5 |
| resim/nokit_025C_1v80 | 8 | 1 | 0 | 0 | 0 |
| resim/nokit_corner | 4 | 0 | 0 | 0 | 0 |
| rows | 803 | 299 | 97 | 2441 | 892 |
| sim | 48 | 17 | 32 | 630 | 550 |
| study | 2 | 9 | 5 | 0 | 0 |
| study-check | 1 | 0 | 0 | 0 | 0 |
| study-compare | 1 | 3 | 3 | 0 | 0 |
| study/check | 72 | 2842 | 1156 | 0 | 0 |
| study/lib | 3 | 198 | 424 | 0 | 0 |
| template-check | 43 | 1 | 1 | 6 | 5 |
| tests/verilog.garbled | 1 | 0 | 0 | 0 | 0 |
| tests/verilog.missing_arc | 1 | 0 | 0 | 0 | 0 |
| tests/verilog.offgrid | 1 | 0 | 0 | 0 | 0 |
| tests/verilog.pair_a | 1 | 1 | 0 | 0 | 0 |
| tests/verilog.pair_b | 1 | 0 | 0 | 0 | 0 |
| verilog | 47 | 5 | 5 | 19 | 19 |
| views-openroad | 18 | 4 | 4 | 0 | 0 |
| views-yosys | 1 | 0 | 0 | 0 | 0 |
| worst-arc | 1 | 4 | 4 | 0 | 0 |
| xor | 51 | 22 | 22 | 0 | 0 |

### Characterization, study and comparison by cell and corner

| step | cell | corner | shell lines | tree wall s | tree cpu s | copies wall s | copies cpu s |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: |
| compare | 159 | 4042 | 1357 | 0 | 0 |
| compare/check | 169 | 2512 | 1507 | 0 | 0 |
| lib | 4 | 388 | 1626 | 824 | 1273 |
| resim | 92 | 350 | 343 | 535 | 184 |
| study/check | 72 | 2842 | 1156 | 0 | 0 |
| study/lib | 3 | 198 | 424 | 0 | 0 |
| compare | - | - | 3 | 7 | 4 | 0 | 0 |
| compare | imsac__fa_mirror_1_v1 | ss_100C_1v60 | 6 | 452 | 126 | 0 | 0 |
| compare | imsac__fa_mirror_1_v1 | tt_025C_1v80 | 6 | 203 | 97 | 0 | 0 |
| compare | imsac__fa_mirror_1_v2 | ss_100C_1v60 | 6 | 448 | 123 | 0 | 0 |
| compare | imsac__fa_mirror_1_v2 | tt_025C_1v80 | 6 | 92 | 84 | 0 | 0 |
| compare | imsac__fa_tg_1_v1 | ss_100C_1v60 | 6 | 405 | 97 | 0 | 0 |
| compare | imsac__fa_tg_1_v1 | tt_025C_1v80 | 6 | 67 | 59 | 0 | 0 |
| compare | imsac__fa_tg_1_v2 | ss_100C_1v60 | 6 | 403 | 96 | 0 | 0 |
| compare | imsac__fa_tg_1_v2 | tt_025C_1v80 | 6 | 71 | 69 | 0 | 0 |
| compare | imsac__ha_1_v1 | ss_100C_1v60 | 6 | 77 | 16 | 0 | 0 |
| compare | imsac__ha_1_v1 | tt_025C_1v80 | 6 | 61 | 15 | 0 | 0 |
| compare | imsac__ha_1_v2 | ss_100C_1v60 | 6 | 68 | 15 | 0 | 0 |
| compare | imsac__ha_1_v2 | tt_025C_1v80 | 6 | 63 | 16 | 0 | 0 |
| compare | imsac__inv_1 | ss_100C_1v60 | 6 | 19 | 5 | 0 | 0 |
| compare | imsac__inv_1 | tt_025C_1v80 | 6 | 23 | 6 | 0 | 0 |
| compare | sky130_fd_sc_hd__fa_1 | ss_100C_1v60 | 6 | 373 | 117 | 0 | 0 |
| compare | sky130_fd_sc_hd__fa_1 | tt_025C_1v80 | 6 | 457 | 126 | 0 | 0 |
| compare | sky130_fd_sc_hd__ha_1 | ss_100C_1v60 | 6 | 81 | 16 | 0 | 0 |
| compare | sky130_fd_sc_hd__ha_1 | tt_025C_1v80 | 6 | 64 | 14 | 0 | 0 |
| compare | sky130_fd_sc_hd__inv_1 | ss_100C_1v60 | 6 | 31 | 6 | 0 | 0 |
| compare | sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 6 | 24 | 5 | 0 | 0 |
| compare | sky130_fd_sc_hs__fa_1 | ss_100C_1v60 | 6 | 317 | 111 | 0 | 0 |
| compare | sky130_fd_sc_hs__fa_1 | tt_025C_1v80 | 6 | 96 | 94 | 0 | 0 |
| compare | sky130_fd_sc_hs__ha_1 | ss_100C_1v60 | 6 | 76 | 16 | 0 | 0 |
| compare | sky130_fd_sc_hs__ha_1 | tt_025C_1v80 | 6 | 12 | 11 | 0 | 0 |
| compare | sky130_fd_sc_hs__inv_1 | ss_100C_1v60 | 6 | 29 | 6 | 0 | 0 |
| compare | sky130_fd_sc_hs__inv_1 | tt_025C_1v80 | 6 | 25 | 6 | 0 | 0 |
| compare/check | imsac__fa_mirror_1_v1 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | imsac__fa_mirror_1_v1 | ss_100C_1v60 | 5 | 268 | 149 | 0 | 0 |
| compare/check | imsac__fa_mirror_1_v1 | tt_025C_1v80 | 5 | 168 | 114 | 0 | 0 |
| compare/check | imsac__fa_mirror_1_v2 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | imsac__fa_mirror_1_v2 | ss_100C_1v60 | 5 | 250 | 141 | 0 | 0 |
| compare/check | imsac__fa_mirror_1_v2 | tt_025C_1v80 | 5 | 176 | 118 | 0 | 0 |
| compare/check | imsac__fa_tg_1_v1 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | imsac__fa_tg_1_v1 | ss_100C_1v60 | 5 | 201 | 96 | 0 | 0 |
| compare/check | imsac__fa_tg_1_v1 | tt_025C_1v80 | 5 | 98 | 75 | 0 | 0 |
| compare/check | imsac__fa_tg_1_v2 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | imsac__fa_tg_1_v2 | ss_100C_1v60 | 5 | 203 | 97 | 0 | 0 |
| compare/check | imsac__fa_tg_1_v2 | tt_025C_1v80 | 5 | 116 | 86 | 0 | 0 |
| compare/check | imsac__ha_1_v1 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | imsac__ha_1_v1 | ss_100C_1v60 | 5 | 15 | 13 | 0 | 0 |
| compare/check | imsac__ha_1_v1 | tt_025C_1v80 | 5 | 30 | 16 | 0 | 0 |
| compare/check | imsac__ha_1_v2 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | imsac__ha_1_v2 | ss_100C_1v60 | 5 | 14 | 14 | 0 | 0 |
| compare/check | imsac__ha_1_v2 | tt_025C_1v80 | 5 | 28 | 16 | 0 | 0 |
| compare/check | imsac__inv_1 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | imsac__inv_1 | ss_100C_1v60 | 5 | 6 | 5 | 0 | 0 |
| compare/check | imsac__inv_1 | tt_025C_1v80 | 5 | 12 | 6 | 0 | 0 |
| compare/check | sky130_fd_sc_hd__fa_1 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | sky130_fd_sc_hd__fa_1 | ss_100C_1v60 | 5 | 180 | 119 | 0 | 0 |
| compare/check | sky130_fd_sc_hd__fa_1 | tt_025C_1v80 | 5 | 234 | 134 | 0 | 0 |
| compare/check | sky130_fd_sc_hd__ha_1 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | sky130_fd_sc_hd__ha_1 | ss_100C_1v60 | 5 | 33 | 16 | 0 | 0 |
| compare/check | sky130_fd_sc_hd__ha_1 | tt_025C_1v80 | 5 | 25 | 14 | 0 | 0 |
| compare/check | sky130_fd_sc_hd__inv_1 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | sky130_fd_sc_hd__inv_1 | ss_100C_1v60 | 5 | 10 | 5 | 0 | 0 |
| compare/check | sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 5 | 13 | 7 | 0 | 0 |
| compare/check | sky130_fd_sc_hs__fa_1 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | sky130_fd_sc_hs__fa_1 | ss_100C_1v60 | 5 | 168 | 110 | 0 | 0 |
| compare/check | sky130_fd_sc_hs__fa_1 | tt_025C_1v80 | 5 | 179 | 114 | 0 | 0 |
| compare/check | sky130_fd_sc_hs__ha_1 | - | 3 | 1 | 0 | 0 | 0 |
| compare/check | sky130_fd_sc_hs__ha_1 | ss_100C_1v60 | 5 | 36 | 16 | 0 | 0 |
| compare/check | sky130_fd_sc_hs__ha_1 | tt_025C_1v80 | 5 | 18 | 12 | 0 | 0 |
| compare/check | sky130_fd_sc_hs__inv_1 | - | 3 | 0 | 0 | 0 | 0 |
| compare/check | sky130_fd_sc_hs__inv_1 | ss_100C_1v60 | 5 | 15 | 7 | 0 | 0 |
| compare/check | sky130_fd_sc_hs__inv_1 | tt_025C_1v80 | 5 | 11 | 6 | 0 | 0 |
| lib | - | tt_025C_1v80 | 4 | 388 | 1626 | 824 | 1273 |
| resim | - | - | 12 | 117 | 116 | 20 | 5 |
| resim | imsac__fa_mirror_1 | ss_100C_1v60 | 10 | 40 | 40 | 131 | 64 |
| resim | imsac__fa_mirror_1 | tt_025C_1v80 | 10 | 38 | 37 | 122 | 61 |
| resim | imsac__fa_tg_1 | ss_100C_1v60 | 5 | 64 | 63 | 0 | 0 |
| resim | imsac__fa_tg_1 | tt_025C_1v80 | 5 | 56 | 54 | 0 | 0 |
| resim | imsac__ha_1 | ss_100C_1v60 | 5 | 12 | 12 | 0 | 0 |
| resim | imsac__ha_1 | tt_025C_1v80 | 5 | 12 | 10 | 0 | 0 |
| resim | imsac__inv_1 | ss_100C_1v60 | 20 | 6 | 6 | 132 | 27 |
| resim | imsac__inv_1 | tt_025C_1v80 | 20 | 5 | 5 | 130 | 27 |
| study/check | imsac__fa_mirror_1_v1 | ss_100C_1v60 | 6 | 395 | 170 | 0 | 0 |
| study/check | imsac__fa_mirror_1_v1 | tt_025C_1v80 | 6 | 382 | 155 | 0 | 0 |
| study/check | imsac__fa_mirror_1_v2 | ss_100C_1v60 | 6 | 381 | 165 | 0 | 0 |
| study/check | imsac__fa_mirror_1_v2 | tt_025C_1v80 | 6 | 380 | 157 | 0 | 0 |
| study/check | imsac__fa_tg_1_v1 | ss_100C_1v60 | 6 | 276 | 110 | 0 | 0 |
| study/check | imsac__fa_tg_1_v1 | tt_025C_1v80 | 6 | 281 | 109 | 0 | 0 |
| study/check | imsac__fa_tg_1_v2 | ss_100C_1v60 | 6 | 285 | 114 | 0 | 0 |
| study/check | imsac__fa_tg_1_v2 | tt_025C_1v80 | 6 | 277 | 107 | 0 | 0 |
| study/check | imsac__ha_1_v1 | ss_100C_1v60 | 6 | 40 | 17 | 0 | 0 |
| study/check | imsac__ha_1_v1 | tt_025C_1v80 | 6 | 52 | 17 | 0 | 0 |
| study/check | imsac__ha_1_v2 | ss_100C_1v60 | 6 | 40 | 17 | 0 | 0 |
| study/check | imsac__ha_1_v2 | tt_025C_1v80 | 6 | 53 | 17 | 0 | 0 |
| study/lib | - | tt_025C_1v80 | 3 | 198 | 424 | 0 | 0 |

### The 30 longest cases

| case | phase | wall s | cpu s |
| --- | --- | ---: | ---: |
| char.resim.best_state | copies | 830 | 1324 |
| report.compare | tree | 573 | 1379 |
| fault.drc.klayout.li_spacing | copies | 509 | 153 |
| limit.drc.li_spacing_at_rule | copies | 508 | 152 |
| gate.study.check | tree | 396 | 1160 |
| gate.compare.check | tree | 390 | 1510 |
| block.timing | tree | 390 | 1630 |
| report.study.compare | tree | 204 | 432 |
| limit.template.nfet_min_width | copies | 183 | 159 |
| fault.lvs.pfet_l_above | copies | 152 | 38 |
| fault.lvs.nfet_w_above | copies | 150 | 37 |
| fault.lvs.poly_contact_removed | copies | 148 | 37 |
| fault.lvs.nfet_w_below | copies | 146 | 38 |
| fault.lvs.pfet_l_below | copies | 144 | 38 |
| gate.char.resim | tree | 136 | 244 |
| fault.drc.magic.li_spacing | copies | 134 | 30 |
| char.resim.pex_no_caps | copies | 129 | 62 |
| char.resim.ss_as_tt | copies | 126 | 64 |
| limit.lvs.tg_nfet_w_inside_below | copies | 123 | 39 |
| fault.lvs.ports_swapped | copies | 121 | 39 |
| fault.lvs.tg_ports_swapped | copies | 118 | 38 |
| fault.lvs.fa_ports_swapped | copies | 118 | 38 |
| fault.lvs.fa_nfet_w_above | copies | 117 | 44 |
| limit.lvs.pfet_l_inside_below | copies | 115 | 44 |
| limit.lvs.tg_nfet_w_inside_above | copies | 113 | 39 |
| fault.lvs.fa_v1_cbar_cut | copies | 112 | 37 |
| limit.lvs.pfet_l_inside_above | copies | 112 | 44 |
| input.drc.gds_whole | copies | 111 | 28 |
| limit.lvs.nfet_w_inside_above | copies | 110 | 44 |
| fault.lvs.fa_v2_cbar_cut | copies | 109 | 38 |
