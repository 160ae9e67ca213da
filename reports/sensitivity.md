# Sensitivity flow: W tables, rank study and the pick

Run: `.ci/run` on a fresh clone of commit 700d63c with an empty HOME, on this
machine (8 cores): the tree's cases `report.sensitivity` (`make
sensitivity`), `gate.sensitivity.check` (`make sensitivity-check`) and
`report.study` (`make study`), on the files that `make signoff-inputs`
built first; the figures below are copied from the files those runs wrote
under `build/sensitivity/` and `build/study/`. The method is in the
README, section Sensitivity flow.

Conditions: tt_025C_1v80, input transition 0.1225 ns, load 0.0171 pF on
each output; each coupling capacitance cut by 10 %; S in ps; W = 1 below
0.01 ps, 2 from 0.01, 3 from 0.1, 4 from 1 ps. Seven nets screened per
variant (the nets of largest positive S(n)); pairs among them that have a
capacitor between them. Nothing is drawn at random.

## After issue 14's redraw (the tree at commit e36b93f)

The cells were redrawn in issue 14 (contacts at licon.11, output stages at
imsac__inv_1's widths, the sizing's picks; reports/bounds.md). `make
sensitivity` reran every session on the new extractions; the rank study
it wrote (`build/sensitivity/imsac__<base>.md`), copied here. W picks v1
of each adder again (reports/study.md). The sections after this one are
the run at 700d63c, on the layouts before the redraw.

### imsac__fa_mirror_1

| variant | D_base ns | screened nets | pairs run | positive | runs | session s | top three pairs (S ps, W) | W score |
| --- | ---: | --- | ---: | ---: | ---: | ---: | --- | ---: |
| imsac__fa_mirror_1_v1 | 0.4486 | cbar, B, sbar, A, VGND, VPWR, SUM | 20 | 14 | 42 | 125.8 | B-cbar (2.154, 4); A-cbar (0.669, 3); cbar-sbar (0.628, 3) | 6.9812 |
| imsac__fa_mirror_1_v2 | 0.4491 | cbar, B, sbar, A, VGND, VPWR, SUM | 20 | 14 | 42 | 128.2 | B-cbar (2.311, 4); A-cbar (0.673, 3); cbar-sbar (0.636, 3) | 7.2111 |

Top-10 capture, reference imsac__fa_mirror_1_v1, target imsac__fa_mirror_1_v2: 100.00 %
Top-10 capture, reference imsac__fa_mirror_1_v2, target imsac__fa_mirror_1_v1: 100.00 %
Spearman's rank correlation of S, imsac__fa_mirror_1_v1 and imsac__fa_mirror_1_v2, over the 20 pairs both ran: 0.998

### imsac__fa_tg_1

| variant | D_base ns | screened nets | pairs run | positive | runs | session s | top three pairs (S ps, W) | W score |
| --- | ---: | --- | ---: | ---: | ---: | ---: | --- | ---: |
| imsac__fa_tg_1_v1 | 0.5103 | p, pbar, sumb, abar, coutb, VGND, cbar | 20 | 20 | 37 | 45.6 | p-pbar (5.377, 4); p-sumb (0.947, 3); pbar-sumb (0.698, 3) | 14.3579 |
| imsac__fa_tg_1_v2 | 0.5153 | p, pbar, sumb, abar, coutb, VGND, cbar | 20 | 20 | 37 | 46.7 | p-pbar (5.732, 4); p-sumb (0.957, 3); pbar-sumb (0.714, 3) | 14.8564 |

Top-10 capture, reference imsac__fa_tg_1_v1, target imsac__fa_tg_1_v2: 90.00 %
Top-10 capture, reference imsac__fa_tg_1_v2, target imsac__fa_tg_1_v1: 90.00 %
Spearman's rank correlation of S, imsac__fa_tg_1_v1 and imsac__fa_tg_1_v2, over the 20 pairs both ran: 0.980

### imsac__ha_1

| variant | D_base ns | screened nets | pairs run | positive | runs | session s | top three pairs (S ps, W) | W score |
| --- | ---: | --- | ---: | ---: | ---: | ---: | --- | ---: |
| imsac__ha_1_v1 | 0.3026 | nab, xn, VPWR, B, A, VGND, SUM | 19 | 13 | 33 | 24.9 | nab-xn (1.001, 4); B-nab (0.570, 3); VPWR-xn (0.371, 3) | 7.5691 |
| imsac__ha_1_v2 | 0.3064 | nab, xn, VPWR, B, A, VGND, SUM | 19 | 13 | 33 | 24.8 | nab-xn (1.469, 4); B-nab (0.618, 3); VPWR-nab (0.335, 3) | 7.9156 |

Top-10 capture, reference imsac__ha_1_v1, target imsac__ha_1_v2: 100.00 %
Top-10 capture, reference imsac__ha_1_v2, target imsac__ha_1_v1: 100.00 %
Spearman's rank correlation of S, imsac__ha_1_v1 and imsac__ha_1_v2, over the 19 pairs both ran: 0.978

## W tables, in short (the first six pairs of each; S ps, W)

| variant | D_base ns | 1 | 2 | 3 | 4 | 5 | 6 | positive pairs / run |
| --- | ---: | --- | --- | --- | --- | --- | --- | ---: |
| imsac__fa_mirror_1_v1 | 0.5377 | B-cbar 3.360, 4 | A-cbar 1.040, 4 | cbar-sbar 0.760, 3 | A-sbar 0.591, 3 | VGND-cbar 0.559, 3 | SUM-sbar 0.546, 3 | 15 / 18 |
| imsac__fa_mirror_1_v2 | 0.5401 | B-cbar 3.728, 4 | A-cbar 1.009, 4 | cbar-sbar 0.787, 3 | VGND-cbar 0.605, 3 | A-sbar 0.553, 3 | SUM-sbar 0.549, 3 | 14 / 20 |
| imsac__fa_tg_1_v1 | 0.5380 | p-sumb 3.231, 4 | p-pbar 2.789, 4 | VGND-sumb 0.718, 3 | VPWR-abar 0.528, 3 | VGND-coutb 0.386, 3 | VPWR-p 0.298, 3 | 16 / 20 |
| imsac__fa_tg_1_v2 | 0.5405 | p-pbar 2.928, 4 | p-sumb 1.354, 4 | VGND-sumb 0.684, 3 | VPWR-abar 0.527, 3 | VGND-coutb 0.388, 3 | VPWR-p 0.295, 3 | 16 / 20 |
| imsac__ha_1_v1 | 0.3808 | nab-xn 1.285, 4 | B-nab 0.929, 3 | VPWR-xn 0.605, 3 | VPWR-nab 0.416, 3 | A-nab 0.378, 3 | A-xn 0.336, 3 | 11 / 21 |
| imsac__ha_1_v2 | 0.3834 | nab-xn 1.702, 4 | B-nab 0.921, 3 | VPWR-xn 0.503, 3 | VPWR-nab 0.492, 3 | A-xn 0.336, 3 | A-nab 0.336, 3 | 11 / 21 |

The pairs of S exactly 0 join two nets that the bench holds at fixed
voltages in every critical arc (two rails, or an input held by its source
and a rail). The whole tables are `build/sensitivity/<variant>/wtable.md`.

In every adder the largest scores sit on one inner node and its
neighbours: cbar (the mirror adder's carry-bar, beside B and A), p (the
transmission-gate adder's propagate node, beside sumb and pbar), nab (the
half adder's NAND output, beside xn). The screen puts that node first in
each variant.

## Rank study (Spearman's rank correlation of S; top-10 capture)

| adder | pairs both ran | Spearman | top-10 capture v1 -> v2 | v2 -> v1 | the paper (section 2.2) |
| --- | ---: | ---: | ---: | ---: | --- |
| fa_mirror_1 | 14 | 0.996 | 70.00 % | 70.00 % | mean Spearman 0.898; top-10 capture 98.06 % (combinational cells) |
| fa_tg_1 | 20 | 0.979 | 90.00 % | 90.00 % | |
| ha_1 | 21 | 0.980 | 90.00 % | 90.00 % | |

The paper's figures are over ASAP7 cells and many layout variants each;
they are context, not targets. Ours are over two variants of each adder,
whose screens chose six or seven of the same seven nets. The Spearman
correlation counts every pair both sessions ran, the zero and negative
scores too (many of them tie at 0); the capture counts positive scores
only, as the paper does. fa_mirror_1's capture is lower than its Spearman
suggests because each variant ran pairs the other did not: two of v1's
top ten are pairs of nc2, which v2 did not screen, and three of v2's are
pairs of VPWR, which v1 did not.

## W decides between variants of equal area

| adder | sites (both variants) | W score v1 | W score v2 | pick | D_cell tt, 0.0171 pF: v1 / v2 (ns) |
| --- | ---: | ---: | ---: | --- | --- |
| fa_mirror_1 | 17 | 7.7777 | 8.0345 | v1 | 0.5377 / 0.5401 |
| fa_tg_1 | 20 | 13.4912 | 13.9061 | v1 | 0.5380 / 0.5405 |
| ha_1 | 11 | 8.0085 | 8.1426 | v1 | 0.3808 / 0.3834 |

The W score is the sum over the anchor's (v1's) W table of W(n,m) times
the variant's extracted coupling between n and m, in fF: the less coupling
a variant puts where v1's delay felt it, the lower. Area decides first;
the variants of each adder take equal sites, so W decides, and it picks v1
in each. The library cells were drawn as v1 before, by the lower D_cell;
W and D_cell agree in all three. On v1's top pair (W 4), v2
carries more coupling than v1 (fa_mirror_1 B-cbar 0.744 against
0.670 fF; fa_tg_1 p-pbar 1.070 against 1.009 fF; ha_1 nab-xn 0.357
against 0.269 fF).

## Independent check (`make sensitivity-check`)

The D_cell bench of each adder (`cells/<dcell>/dcell.sp`) on the
re-simulation's own extraction, as `make compare` ran it, and once more
with the variant's top pair cut by 10 %:

| variant | D_base, flow / bench (ps) | top pair | S, flow / bench (ps) |
| --- | --- | --- | --- |
| imsac__fa_mirror_1_v1 | 537.6818 / 537.6860 | B-cbar | 3.3598 / 3.3610 |
| imsac__fa_mirror_1_v2 | 540.1393 / 540.1430 | B-cbar | 3.7275 / 3.7270 |
| imsac__fa_tg_1_v1 | 538.0078 / 538.0090 | p-sumb | 3.2305 / 3.2320 |
| imsac__fa_tg_1_v2 | 540.5060 / 540.5060 | p-pbar | 2.9281 / 2.9270 |
| imsac__ha_1_v1 | 380.8325 / 380.8330 | nab-xn | 1.2846 / 1.2830 |
| imsac__ha_1_v2 | 383.4028 / 383.4040 | nab-xn | 1.7020 / 1.7020 |

Limits: D_base 0.5 ps, S 0.02 ps with its sign, the W scores from the
re-simulation's extraction within 1 % and in the same order (they came out
equal). The other pairs' S values are not compared with an independent
simulation (UNMET.md).

## The single-net screen (issue 23)

Run: `.ci/run`'s case `gate.sensitivity.check` (`make sensitivity-check`)
in the tree at commit c100aac, which since issue 23 also judges each
session's screen on the session's own S(n), in code apart from
`weights::screen`: seven nets kept, each of positive S, and no net left
out above the least kept. These S(n) are the sessions' own, not
re-simulated (UNMET.md):

| variant | least S kept (ps) | greatest S left out (ps) |
| --- | --- | --- |
| imsac__fa_mirror_1_v1 | SUM 0.5384 | nc2 0.4814 |
| imsac__fa_mirror_1_v2 | SUM 0.5397 | ns3 0.4604 |
| imsac__fa_tg_1_v1 | cbar 1.3091 | VPWR 1.1968 |
| imsac__fa_tg_1_v2 | cbar 1.3334 | VPWR 1.2117 |
| imsac__ha_1_v1 | SUM 0.3568 | VPB 0.2604 |
| imsac__ha_1_v2 | SUM 0.3220 | VPB 0.2634 |

The case c-screen-order (`tests/fixtures/c-screen-order`: nine inverters,
ten nets with a capacitor to VGND each, of unequal sizes) through the flow
(case `fixture.c_screen_order`): D_base 641.71 ps against the case's
641.69 ps, every S(n) within 0.006 ps of the case's ngspice figures
(VGND 25.333 against 25.338 ps), and the same seven nets, VGND n7 n4 n2 n8
n6 n3. With the planted screen that keeps the least
(`tests/cases/sensitivity/screen_least.patch`) the flow screens Y n5 n1 n3
n6 n8 n2 and the screen check fails on that case.

## The Miller acceptance case (tests/cases/sensitivity/)

The buffer of tests/cases/sensitivity/miller.spice.in (A -> n1 -> Y, resistors between each drain and its
net) with a 2 fF capacitor between the output Y and the inner node n1 and
couplings of 0.05 to 0.3 fF elsewhere: the flow ranks n1-Y first with
S 5.0105 ps and W 4 (the next pair, A-n1, 0.5240 ps); with the capacitor
halved, S(n1-Y) is 2.6344 ps (case `accept.sensitivity.miller`).

## Time

Each session is one ngspice process on one thread; make runs the sessions
side by side, so an adder's flow takes the longer of its two sessions on
an 8-core machine (its variants' sessions start together when cores are
free).

| adder | runs per variant | session s, v1 / v2 (one thread each); the adder on 8 cores |
| --- | --- | --- |
| fa_mirror_1 | 40 / 42 | 91.7 / 93.3; the adder 93.3 s |
| fa_tg_1 | 37 / 37 | 54.2 / 53.7; the adder 54.2 s |
| ha_1 | 35 / 35 | 20.4 / 21.2; the adder 21.2 s |

The coupling-sensitivity paper (section 4.1.4) gives 65.9 s on 8 threads
for the anchor-layout sensitivity extraction of its sequential cell
DFFHQNx1; a different cell, process and simulator, for context only. The
independent check's benches (`make sensitivity-check`) took 235 CPU s over
the six variants, the sessions 336 (the run's cost table).
