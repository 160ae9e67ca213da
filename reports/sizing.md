# Sizing of the adders' inner stages

Run: make sizing at commit 5564439. Written by `flow/study/sizing_report.tcl`; 3 cells, 9 points each, 54 ngspice runs, 2324.0 CPU seconds of ngspice (user and system, by /usr/bin/time; the longest run 99.0 s).

Each point is the library cell's re-simulation extraction (Magic, coupling kept) with the widths of its carry-stage, sum-stage and output devices substituted: the drawn layout's extraction with widths substituted, not a redraw at each width. A changed device's ad and as scale with W; of its pd and ps, the part along the channel (2 x area / W) is held and the rest (across the channel) scales with W. Coupling and wiring capacitances stay as extracted at the drawn widths, and no device moves.

Points: carry-stage and sum-stage nfets each at 0.42, 0.52, 0.64 um, each stage's pfets 1.5 times its nfets; the output inverters at imsac__inv_1's 0.64 / 0.96 um in every point. Devices in no stage are held as drawn.

Figures: the base's hand-written D_cell bench as `make compare` runs it (flow/compare/deck.tcl, then char/resim_deck.tcl with the corner's header), one ngspice run per point and corner in a folder of its own, one thread; every figure read back by the comparison table's reader (flow/compare/table.tcl): D_cell at input transition 0.1225 ns and loads 0.002924 and 0.0171 pF, energy per output transition, input capacitance, at each of tt_025C_1v80, ss_100C_1v60.

The pick: the least D_cell x energy at tt_025C_1v80 and 0.0171 pF (D_cell in ns, energy in fJ). All points stand on the same sites: a width changes the share of the row's height the strips take, not the cell's width. Aim (issue 14, item 4): D_cell at tt_025C_1v80 and 0.0171 pF at most 1.2 times the sky130hs cell's and energy at most 1.0 times its, both from the comparison table (reports/compare.md).

Fit in the row: the generator (flow/magic/strip.tcl) draws a gate column at the strip's widths, nfet 0.42 um and pfet 0.63 um, or as a wide column at the template's wide widths (0.64 / 0.96 um), which reaches from the strip's inner edge towards the rail and leaves the gap between the strips its height. A width between the two is not drawn: the last column gives the height a point's strips would take over the strip's widths, each strip at the width of its widest device, out of the gap.

The runs were made on the extractions of the layouts before issue 14's redraw (17, 20 and 11 sites, output inverters drawn at 0.42 / 0.63 um and substituted here). The picks are drawn since (wide columns): their figures after extraction are the library cells' rows of reports/compare.md.

## imsac__fa_mirror_1

Stages (the CDL's devices, by their source/drain nets): output XNO1, XPO1, XNO2, XPO2; carry XNC1, XNC2, XNC3, XNC4, XNC5, XPC1, XPC2, XPC3, XPC4, XPC5; sum XNS1, XNS2, XNS3, XNS4, XNS5, XNS6, XNS7, XPS1, XPS2, XPS3, XPS4, XPS5, XPS6, XPS7.

Reference, from the comparison table at tt_025C_1v80 and 0.0171 pF: sky130_fd_sc_hs__fa_1 D_cell 0.3650 ns, energy 34.239 fJ; the drawn imsac__fa_mirror_1_v1 (every device as drawn) D_cell 0.5377 ns, energy 30.076 fJ.

| point | carry n/p (um) | sum n/p (um) | D_cell tt_025C_1v80, 0.002924 pF (ns) | D_cell tt_025C_1v80, 0.0171 pF (ns) | D_cell ss_100C_1v60, 0.002924 pF (ns) | D_cell ss_100C_1v60, 0.0171 pF (ns) | energy tt_025C_1v80 (fJ) | energy ss_100C_1v60 (fJ) | input cap tt_025C_1v80 (fF) | input cap ss_100C_1v60 (fF) | D_cell x energy (ns fJ) | D_cell / sky130_fd_sc_hs__fa_1 | energy / sky130_fd_sc_hs__fa_1 | aim | strips over the strip's widths (n + p, um) |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | ---: |
| carry0.42_sum0.42 | 0.42 / 0.63 | 0.42 / 0.63 | 0.4341 | 0.5164 | 0.6516 | 0.7630 | 31.973 | 25.619 | 8.402 | 8.312 | 16.511 | 1.415 | 0.934 | missed: D_cell over 1.2 x | 0.55 |
| carry0.42_sum0.52 | 0.42 / 0.63 | 0.52 / 0.78 | 0.4309 | 0.5124 | 0.6299 | 0.7383 | 32.889 | 26.403 | 9.043 | 8.951 | 16.852 | 1.404 | 0.961 | missed: D_cell over 1.2 x | 0.55 |
| carry0.42_sum0.64 | 0.42 / 0.63 | 0.64 / 0.96 | 0.4260 | 0.5066 | 0.6184 | 0.7250 | 33.977 | 27.321 | 9.810 | 9.707 | 17.213 | 1.388 | 0.992 | missed: D_cell over 1.2 x | 0.55 |
| carry0.52_sum0.42 | 0.52 / 0.78 | 0.42 / 0.63 | 0.3957 | 0.4791 | 0.5887 | 0.7016 | 32.290 | 25.907 | 8.925 | 8.828 | 15.470 | 1.313 | 0.943 | missed: D_cell over 1.2 x | 0.55 |
| carry0.52_sum0.52 | 0.52 / 0.78 | 0.52 / 0.78 | 0.3917 | 0.4742 | 0.5668 | 0.6766 | 33.203 | 26.690 | 9.567 | 9.468 | 15.745 | 1.299 | 0.970 | missed: D_cell over 1.2 x | 0.55 |
| carry0.52_sum0.64 | 0.52 / 0.78 | 0.64 / 0.96 | 0.3859 | 0.4676 | 0.5542 | 0.6623 | 34.286 | 27.606 | 10.333 | 10.223 | 16.031 | 1.281 | 1.001 | missed: D_cell over 1.2 x, energy over 1.0 x | 0.55 |
| carry0.64_sum0.42 (pick) | 0.64 / 0.96 | 0.42 / 0.63 | 0.3680 | 0.4522 | 0.5432 | 0.6572 | 32.668 | 26.247 | 9.631 | 9.545 | 14.773 | 1.239 | 0.954 | missed: D_cell over 1.2 x | 0.55 |
| carry0.64_sum0.52 | 0.64 / 0.96 | 0.52 / 0.78 | 0.3633 | 0.4466 | 0.5210 | 0.6320 | 33.578 | 27.030 | 10.190 | 10.085 | 14.997 | 1.224 | 0.981 | missed: D_cell over 1.2 x | 0.55 |
| carry0.64_sum0.64 | 0.64 / 0.96 | 0.64 / 0.96 | 0.3568 | 0.4393 | 0.5076 | 0.6168 | 34.658 | 27.946 | 10.957 | 10.840 | 15.225 | 1.204 | 1.012 | missed: D_cell over 1.2 x, energy over 1.0 x | 0.55 |

The pick: **carry0.64_sum0.42**, the least D_cell x energy at tt_025C_1v80 and 0.0171 pF. Each of its widths against the others of its stage, the other stage at the pick's:

- carry nfet 0.64 um (pfet 0.96 um), sum at 0.42: D_cell x energy (ns fJ) at 0.42: 16.511, 0.52: 15.470, 0.64: 14.773; the largest width swept, wider was not run.
- sum nfet 0.42 um (pfet 0.63 um), carry at 0.64: D_cell x energy (ns fJ) at 0.42: 14.773, 0.52: 14.997, 0.64: 15.225; the smallest width swept, narrower was not run.

Points that meet both aims: none of the 9.

## imsac__fa_tg_1

Stages (the CDL's devices, by their source/drain nets): output XNOC, XPOC, XNOS, XPOS; carry XNT5, XPT5, XNT6, XPT6; sum XNT3, XPT3, XNT4, XPT4; held XNIA, XPIA, XNIB, XPIB, XNIC, XPIC, XNT1, XPT1, XNT2, XPT2, XNIP, XPIP.

Reference, from the comparison table at tt_025C_1v80 and 0.0171 pF: sky130_fd_sc_hs__fa_1 D_cell 0.3650 ns, energy 34.239 fJ; the drawn imsac__fa_tg_1_v1 (every device as drawn) D_cell 0.5380 ns, energy 36.587 fJ.

| point | carry n/p (um) | sum n/p (um) | D_cell tt_025C_1v80, 0.002924 pF (ns) | D_cell tt_025C_1v80, 0.0171 pF (ns) | D_cell ss_100C_1v60, 0.002924 pF (ns) | D_cell ss_100C_1v60, 0.0171 pF (ns) | energy tt_025C_1v80 (fJ) | energy ss_100C_1v60 (fJ) | input cap tt_025C_1v80 (fF) | input cap ss_100C_1v60 (fF) | D_cell x energy (ns fJ) | D_cell / sky130_fd_sc_hs__fa_1 | energy / sky130_fd_sc_hs__fa_1 | aim | strips over the strip's widths (n + p, um) |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | ---: |
| carry0.42_sum0.42 (pick) | 0.42 / 0.63 | 0.42 / 0.63 | 0.4579 | 0.5141 | 0.6917 | 0.7979 | 38.158 | 30.421 | 14.424 | 14.531 | 19.616 | 1.408 | 1.114 | missed: D_cell over 1.2 x, energy over 1.0 x | 0.55 |
| carry0.42_sum0.52 | 0.42 / 0.63 | 0.52 / 0.78 | 0.4564 | 0.5167 | 0.7058 | 0.8120 | 38.666 | 30.818 | 14.752 | 14.856 | 19.978 | 1.416 | 1.129 | missed: D_cell over 1.2 x, energy over 1.0 x | 0.55 |
| carry0.42_sum0.64 | 0.42 / 0.63 | 0.64 / 0.96 | 0.4580 | 0.5262 | 0.7225 | 0.8290 | 39.281 | 31.301 | 15.144 | 15.241 | 20.671 | 1.442 | 1.147 | missed: D_cell over 1.2 x, energy over 1.0 x | 0.55 |
| carry0.52_sum0.42 | 0.52 / 0.78 | 0.42 / 0.63 | 0.4699 | 0.5261 | 0.7056 | 0.7961 | 38.827 | 31.007 | 14.678 | 14.778 | 20.425 | 1.441 | 1.134 | missed: D_cell over 1.2 x, energy over 1.0 x | 0.55 |
| carry0.52_sum0.52 | 0.52 / 0.78 | 0.52 / 0.78 | 0.4683 | 0.5226 | 0.7035 | 0.8099 | 39.337 | 31.409 | 15.006 | 15.103 | 20.558 | 1.432 | 1.149 | missed: D_cell over 1.2 x, energy over 1.0 x | 0.55 |
| carry0.52_sum0.64 | 0.52 / 0.78 | 0.64 / 0.96 | 0.4699 | 0.5260 | 0.7198 | 0.8264 | 39.956 | 31.899 | 15.398 | 15.488 | 21.016 | 1.441 | 1.167 | missed: D_cell over 1.2 x, energy over 1.0 x | 0.55 |
| carry0.64_sum0.42 | 0.64 / 0.96 | 0.42 / 0.63 | 0.4847 | 0.5407 | 0.7284 | 0.8122 | 39.630 | 31.668 | 14.982 | 15.076 | 21.430 | 1.481 | 1.157 | missed: D_cell over 1.2 x, energy over 1.0 x | 0.55 |
| carry0.64_sum0.52 | 0.64 / 0.96 | 0.52 / 0.78 | 0.4830 | 0.5373 | 0.7235 | 0.8163 | 40.143 | 32.071 | 15.310 | 15.401 | 21.567 | 1.472 | 1.172 | missed: D_cell over 1.2 x, energy over 1.0 x | 0.55 |
| carry0.64_sum0.64 | 0.64 / 0.96 | 0.64 / 0.96 | 0.4845 | 0.5375 | 0.7243 | 0.8325 | 40.766 | 32.565 | 15.701 | 15.785 | 21.911 | 1.473 | 1.191 | missed: D_cell over 1.2 x, energy over 1.0 x | 0.55 |

The pick: **carry0.42_sum0.42**, the least D_cell x energy at tt_025C_1v80 and 0.0171 pF. Each of its widths against the others of its stage, the other stage at the pick's:

- carry nfet 0.42 um (pfet 0.63 um), sum at 0.42: D_cell x energy (ns fJ) at 0.42: 19.616, 0.52: 20.425, 0.64: 21.430; the smallest width swept, narrower was not run.
- sum nfet 0.42 um (pfet 0.63 um), carry at 0.42: D_cell x energy (ns fJ) at 0.42: 19.616, 0.52: 19.978, 0.64: 20.671; the smallest width swept, narrower was not run.

Points that meet both aims: none of the 9.

## imsac__ha_1

Stages (the CDL's devices, by their source/drain nets): output XNC1, XPC1, XNS1, XPS1; carry XNA1, XNA2, XPA1, XPA2; sum XNX1, XNX2, XNX3, XPX1, XPX2, XPX3.

Reference, from the comparison table at tt_025C_1v80 and 0.0171 pF: sky130_fd_sc_hs__ha_1 D_cell 0.2607 ns, energy 30.457 fJ; the drawn imsac__ha_1_v1 (every device as drawn) D_cell 0.3808 ns, energy 28.237 fJ.

| point | carry n/p (um) | sum n/p (um) | D_cell tt_025C_1v80, 0.002924 pF (ns) | D_cell tt_025C_1v80, 0.0171 pF (ns) | D_cell ss_100C_1v60, 0.002924 pF (ns) | D_cell ss_100C_1v60, 0.0171 pF (ns) | energy tt_025C_1v80 (fJ) | energy ss_100C_1v60 (fJ) | input cap tt_025C_1v80 (fF) | input cap ss_100C_1v60 (fF) | D_cell x energy (ns fJ) | D_cell / sky130_fd_sc_hs__ha_1 | energy / sky130_fd_sc_hs__ha_1 | aim | strips over the strip's widths (n + p, um) |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | ---: |
| carry0.42_sum0.42 | 0.42 / 0.63 | 0.42 / 0.63 | 0.2643 | 0.3492 | 0.3882 | 0.5026 | 30.134 | 24.129 | 4.272 | 4.214 | 10.524 | 1.340 | 0.989 | missed: D_cell over 1.2 x | 0.55 |
| carry0.42_sum0.52 | 0.42 / 0.63 | 0.52 / 0.78 | 0.2580 | 0.3420 | 0.3670 | 0.4782 | 30.812 | 24.707 | 4.563 | 4.503 | 10.537 | 1.312 | 1.012 | missed: D_cell over 1.2 x, energy over 1.0 x | 0.55 |
| carry0.42_sum0.64 | 0.42 / 0.63 | 0.64 / 0.96 | 0.2511 | 0.3342 | 0.3609 | 0.4631 | 31.615 | 25.384 | 4.911 | 4.845 | 10.566 | 1.282 | 1.038 | missed: D_cell over 1.2 x, energy over 1.0 x | 0.55 |
| carry0.52_sum0.42 | 0.52 / 0.78 | 0.42 / 0.63 | 0.2474 | 0.3327 | 0.3599 | 0.4749 | 30.322 | 24.299 | 4.596 | 4.537 | 10.088 | 1.276 | 0.996 | missed: D_cell over 1.2 x | 0.55 |
| carry0.52_sum0.52 | 0.52 / 0.78 | 0.52 / 0.78 | 0.2404 | 0.3247 | 0.3385 | 0.4503 | 30.997 | 24.876 | 4.887 | 4.826 | 10.064 | 1.245 | 1.018 | missed: D_cell over 1.2 x, energy over 1.0 x | 0.55 |
| carry0.52_sum0.64 | 0.52 / 0.78 | 0.64 / 0.96 | 0.2327 | 0.3162 | 0.3248 | 0.4345 | 31.797 | 25.552 | 5.235 | 5.168 | 10.054 | 1.213 | 1.044 | missed: D_cell over 1.2 x, energy over 1.0 x | 0.55 |
| carry0.64_sum0.42 | 0.64 / 0.96 | 0.42 / 0.63 | 0.2354 | 0.3209 | 0.3394 | 0.4549 | 30.549 | 24.496 | 4.982 | 4.917 | 9.802 | 1.231 | 1.003 | missed: D_cell over 1.2 x, energy over 1.0 x | 0.55 |
| carry0.64_sum0.52 | 0.64 / 0.96 | 0.52 / 0.78 | 0.2280 | 0.3126 | 0.3178 | 0.4300 | 31.222 | 25.074 | 5.273 | 5.206 | 9.759 | 1.199 | 1.025 | missed: energy over 1.0 x | 0.55 |
| carry0.64_sum0.64 (pick) | 0.64 / 0.96 | 0.64 / 0.96 | 0.2202 | 0.3038 | 0.3036 | 0.4137 | 32.018 | 25.749 | 5.620 | 5.548 | 9.726 | 1.165 | 1.051 | missed: energy over 1.0 x | 0.55 |

The pick: **carry0.64_sum0.64**, the least D_cell x energy at tt_025C_1v80 and 0.0171 pF. Each of its widths against the others of its stage, the other stage at the pick's:

- carry nfet 0.64 um (pfet 0.96 um), sum at 0.64: D_cell x energy (ns fJ) at 0.42: 10.566, 0.52: 10.054, 0.64: 9.726; the largest width swept, wider was not run.
- sum nfet 0.64 um (pfet 0.96 um), carry at 0.64: D_cell x energy (ns fJ) at 0.42: 9.802, 0.52: 9.759, 0.64: 9.726; the largest width swept, wider was not run.

Points that meet both aims: none of the 9.
