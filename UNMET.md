# List of unmet figures

Every row, cell, fault and figure of the specification that is not yet built
or not yet met, each with its reason. CI prints this file at the end of every
run. No release is cut while it holds a row.

## Cells not yet built (the specification, Requirements, items 2 and 3)
- fill_1, fill_2: not drawn yet; the routed block uses taps as filler meanwhile.
- tie-high/tie-low cell: not drawn yet; the block is a structural netlist without synthesis meanwhile.
- buf_2: not drawn yet; the block has no buffering or repair step meanwhile.
- fa_xnor_1 (XOR/XNOR adder): not drawn yet.
- maj3_1 and xor3_1 (split carry/sum pairs): not drawn yet.

## Misses of the area-optimal site count (reports/bounds.md, `make study`)
- imsac__fa_mirror_1_v1 and _v2: 16 sites; the area-optimal site count of the 28-transistor mirror adder is 15. The design rules alone hold 0.21 um (v1) and 0.105 um (v2) over the bound's 6.74 um, within 15 sites; the generator (flow/magic/strip.tcl) holds the rest: it runs cbar's and sbar's risers in li1 straight between the stubs of the two gates beside them, li.3 from each (0.52 um; a riser jogging round the stubs needs the neighbours' stubs in opposite halves of the gap, which these nets' lines do not give), and it draws contacts on the series nodes nc1, ns1, ns2, whose gates' poly pads would need bent columns to stand at poly spacing (0.18 um).
- imsac__fa_tg_1_v1 and _v2: 20 sites against 15. The rules alone hold 0.37 um over the bound's 7.12 um (16 sites); the generator holds the rest: five strips, not four (0.52 um), and the five inner nodes of the transmission-gate strip rising in li1 between two split columns' stubs (1.50 um).

## Issue 14's aims for the adders (reports/compare.md, reports/sizing.md)
- D_cell at tt_025C_1v80 and 17.1 fF at most 1.2 times the sky130hs cell's: imsac__fa_mirror_1 1.229 times sky130_fd_sc_hs__fa_1's (0.4486 against 0.3650 ns), imsac__fa_tg_1 1.398 times: missed; imsac__ha_1 1.161 times sky130_fd_sc_hs__ha_1's: met. With nfet_01v8 and pfet_01v8 the sizing sweep found no point of fa_mirror_1 under 1.2 times at energy no more than the sky130hs cell's (its closest, carry and sum at 0.64/0.96, 1.204 times at 1.012 times the energy, on the layout before the redraw).
- Energy per transition no more than the sky130hs cell's: imsac__fa_mirror_1 0.948 times: met; imsac__fa_tg_1 1.105 times and imsac__ha_1 1.047 times: missed (ha_1's stages at 0.64/0.96 by the sizing rule, least D_cell x energy, which takes no energy limit).
- The sizing sweep (`make sizing`, reports/sizing.md) is not run by CI (2324 CPU s). Its points are the extractions of the layouts before the redraw with widths substituted, not redrawn layouts; only the picks, drawn, are compared with an independent simulation (`make compare-check`). fa_mirror_1's carry pick and both of ha_1's lie at the widest width swept (0.64 um), not bracketed by a wider run; widths between 0.42 and 0.64 um are not drawn by the generator.

## Rows of the specification not yet built
- Requirements, item 4: two legal variants per adder (device order or wiring): fa_mirror_1, fa_tg_1 and ha_1 have two each (imsac__fa_mirror_1_v1, _v2; imsac__fa_tg_1_v1, _v2, which differ in the wiring of the selects; imsac__ha_1_v1, _v2); fa_xnor_1 is not drawn.
- Requirements, item 6: one-page datasheet per cell (area, worst arc, input capacitance, top three sensitive pairs) beside sky130_fd_sc_hd__fa_1 and the sky130hs adder cell: not built. Its figures exist apart (the LEF, the Liberty files, `make worst-arc`, the study table's top three sensitive pairs); no datasheet gathers them.
- Acceptance: an OpenROAD block that uses every cell: the block uses the five central cells that exist (tap, inv_1, ha_1, fa_mirror_1 and fa_tg_1), not the other seven, which are not drawn.
- Acceptance: the study table (area and post-extraction delay of every variant, misses of the area-optimal site count listed): built for the variants of fa_mirror_1, fa_tg_1 and ha_1 (`make study`, reports/study.md); the variants of fa_xnor_1 are not drawn.
- Continuous integration: "two inputs of an asymmetric cell swapped" is not planted: no asymmetric cell exists yet (inv_1 has one input; ha_1 and the full adders compute functions symmetric in their inputs, so a swap of two inputs changes no output).
- Continuous integration: reduced-swing cells and their stated swing: none exists yet.
- Continuous integration: sequential cells with their Liberty arcs: the specification lists no sequential cell yet; none built.
- Comparison of area, delay and energy with the kit's own cells (sky130_fd_sc_hd, the sky130hs platform): built for inv_1 and the variants of ha_1, fa_mirror_1 and fa_tg_1 (`make compare`, `make compare-check`, reports/compare.md); fa_xnor_1, maj3_1 and xor3_1 are not drawn.
- Issue 7, item 6: the study table's comparison columns (`make study-compare`, in reports/study.md) are ratios of figures of the comparison table, which `make compare-check` checks against its own benches; the ratios themselves are not compared with a second simulation.
- Comparison: the D_cell benches hold high inputs on a source of their own, so that the energy is VPWR's alone (fa_tg_1's A and CIN drive transmission-gate diffusion); no planted case runs the comparison with held inputs on VPWR: not built yet (such a copy would rerun every comparison bench, since the bench is their common input).

## Parts of the built gates that are not yet complete
- Magic DRC gate (`make drc-magic`): Magic's DRC holds no NPC rule (Magic generates NPC round poly contacts and bridges it within a cell), so an NPC fault between abutting cells is judged by the kit's KLayout deck alone. The planted NPC cases fault.drc.magic.npc_left_past_half and fault.drc.magic.npc_right_past_half are listed misses of the Magic gate; `make drc-klayout` catches both.
- Comparison with the kit: the energy figure is all the energy drawn from VPWR per output transition, the loads' charge and leakage included; internal energy alone is not tabulated. The table and its check run on the same extraction (char/resim_extract.tcl) and read the corner from its name the same way (char/corner_name.tcl); no second extractor is run.
- Characterization of imsac__fa_tg_1: its inputs A and CIN drive transmission-gate diffusion as well as an inverter's gate, so the delays from them depend on the driving cell's strength; the characterizer and every bench drive them from ideal voltage ramps, and NLDM tables cannot carry that dependence (the Liberty input capacitance holds the charge drawn, not the driver's share of the path). A path from a weak driver is slower than its table.
- Characterization: conditional (`when`) timing groups and sequential arcs are not characterized; a non-unate output is written as the kit's fa_1 writes SUM (one timing group per sense, each the worst over its side states), so a path's delay in one side state is bounded by, not equal to, its group's table.
- Characterization: rise and fall input capacitance come out equal by the method used (charge from rest to rest), so a rise/fall swap of capacitance cannot be caught by the re-simulation gate.
- Re-simulation: every timing group of every library logic cell (each related pin, output and sense) is re-simulated, but not at every index point. Related pin A's groups in every cell, and CIN's in fa_tg_1, are compared at five points (the middle of the 7x7 index and its four corners); B's groups in ha_1, fa_mirror_1 and fa_tg_1, and CIN's in fa_mirror_1, at the middle point only. Internal power, rise and fall input capacitance and leakage are compared at the middle point only. The other entries of each table are compared with no independent simulation.
- Re-simulation: the Liberty header cannot show the model section: process is 1 at every corner, as the kit's Liberty files write it. A wrong section at the right temperature and supply shows only through the re-simulated values.
- Study check margin: the study's characterization steps at study_time_step (1.82 ps) and the D_cell bench at 1 ps; the two agree within 0.05 ps (`make study-check`), against the check's 0.5 ps limit. At the library's per-point step (14.55 ps at 0.0171 pF), which the Liberty files keep, the study's D_cell lay up to 0.48 ps from the bench.
- Re-simulation benches (`cells/<cell>/resim.sp`) run the falling input edge 10 ns after the rising one in the same instance, while the characterizer starts each edge from the DC operating point (the D_cell benches do too since issue 13). Within the gate's 5 % this holds, but fa_mirror_1's CIN->SUM fall_power at the middle point differs by 4.9 % at tt and 4.6 % at ss (inner nodes still settle 10 ns after an edge). The comparison check's own bench (`flow/compare/check_bench.tcl`) likewise runs each falling edge 10 ns after the rising one; it judges the comparison table within max(5 %, 2 ps) and passes.
- The study check reads `make compare`'s run of the D_cell bench: a fault in that bench, `flow/compare/deck.tcl` or `char/resim_deck.tcl` reaches the comparison table and the study check's reference alike. `make compare-check`, with its own bench, judges that run within max(5 %, 2 ps), not within `study_check_abs_time`.
- Re-simulation: its extraction is its own script, but the same Magic and the kit's same extraction rules as the characterizer's; an error in those reaches both. No second extractor is run.
- Liberty header: `make kit-header` compares the library attributes with the kit's by name only; the kit's further voltage_map supplies and template groups are stated in the README, not checked.
- Functional simulation: only a cut output is planted; an inverted output is not. The Verilog models are not power-aware.
- Functional simulation's corner: what is read back is ngspice's temperature, the VPWR node and the currents of one probe nfet_01v8 and one pfet_01v8 in the deck; they show the section those two models came from. They are the only models the cells' extracted netlists name today; a cell of another model would have its model section unread.
- Liberty entries held to nothing but their regeneration (`make regen-lib`): `cell_footprint`, the `pg_pin` groups (voltage_name, pg_type), `related_power_pin`, `related_ground_pin`, `related_bias_pin`, `power_down_function` and each pin's `direction` (which the re-simulation reads to find the inputs, but does not judge). No gate compares them with the LEF, the CDL or the cell definitions.
- The tap's functional check reads its extracted connectivity, not an ngspice run: it has no devices to simulate.
- Routed block: the Liberty each corner used is read back from OpenSTA by its name, its default operating conditions, the nominal values of the file it was read from, and the conditions of one delay calculation of each cell at that corner (issue 24); OpenSTA gives no direct way to ask which library a corner reads, so a swap of two libraries is seen only through those conditions, and two corners of equal voltage and temperature would not tell their libraries apart. The transition and capacitance limits are judged on the worst pin only.
- Routed block: the setup and hold slacks it reports are OpenSTA's, from the Liberty tables and OpenRCX parasitics; no independent ngspice run of a routed path is compared with them.
- Drive check's independent simulation (`make drive-sim-check`): each arc runs in one state of the other inputs, not in every state that the Liberty table's worst is taken over.
- Wide columns (0.64/0.96 um) carry contacts 0.30 um high on the strip's contact band, not over their whole width, so that their li1 keeps li.3 from the gap's stubs and the rails: the drive check measures their outputs at 1.00 to 1.06 times inv_1's resistance.
- Leakage of imsac__inv_1 with A high is about 45 times that of sky130_fd_sc_hd__inv_1 (0.478 nW against 0.0105 nW at tt): the template's pfet_01v8 against the kit's high-threshold pfet, read from the two Liberty files, not simulated side by side.

## The sensitivity flow: what it does not do yet (the specification, Requirements, item 5)
- Only each variant's top pair's S, its D_base and worst arc, and the W scores are compared with an independent simulation or extraction (`make sensitivity-check`); the other S values of the W tables, the single-net screen's S(n), the Spearman correlations and the top-10 captures are not. The screen itself (which nets are kept) is judged on the sessions' own S(n) by `make sensitivity-check`; only for the case c-screen-order (a committed netlist of nine inverters in a chain, tests/fixtures/c-screen-order) are the S(n) compared with ngspice figures of the case's own. The rank study's arithmetic is tested on rankings written into its test file (tests/sensitivity_rank.test.tcl).
- The flow runs at one corner (tt_025C_1v80), one input transition (0.1225 ns) and one load (0.0171 pF), the study's pick point; ss and the smaller study load are not run.
- The anchor layout, whose W table scores the variants, is each adder's `_v1`, the first layout drawn for least area; the paper's anchor is a wirelength-driven layout, and no wirelength-driven layout is drawn here.
- The runs after the first hold only the arcs within 10 % of D_base (the other arcs are left out by a stated margin, and a run in which an arc moves by half of it fails); D_cell of a perturbed run is the worst of those arcs, not re-measured over every arc.

## CI time (the specification, Continuous integration)
- `.ci/run` on a fresh clone at 02d27b2 (issues 27 and 28: 1076 cases) took 54 min 18 s on 8 cores (16945 CPU s), and at 008c4fc 49 min 36 s (15930 CPU s), with the fixed single-threaded probe 2.0 to 2.5 times slower than on the morning of 19 December (scaled by it, 21 min at 008c4fc and 22 to 28 min at 02d27b2, a projection). At 45907c5 (issues 21-24: 1011 cases) it took 54 min 51 s on 8 cores (17810 CPU s), and at 6b6828c 51 min 53 s (17015 CPU s): over the 20 minutes kept for growth and within the specification's hour, on a machine that ran a fixed single-threaded probe 2.4 and 2.9 times slower than on the morning of the same day; at 7f30fd0 the same cases took 27 min 25 s (7738 CPU s; the probe 1.4 times slower). Not measured on a machine at the morning's speed; scaled by the probe, about 18 min (a projection). The 828 tree cases after the build, run one after another, took 930 s of that run; running them side by side is not yet built (`reports/ci-cost.md`).
- The time for the whole library is a projection, not a measurement: about 26 min for the twelve cells with their variants (`reports/ci-cost.md`), with the sensitivity flow's measured cost; the seven cells not drawn cannot be timed yet. The earlier runs' times are in `reports/ci-cost.md`.

## Next release (the specification, Next release)
- 4:2 compressor from the winning adder: not built.
- Drive-2 versions: not built.
- The remaining corners (only tt_025C_1v80 and ss_100C_1v60 are characterized): not built.

## Findings in files this project cannot change
- The kit's ss model section gives nshort_model.48 (nfet_01v8, W 0.42-0.55 um, L 0.15-0.18 um) a negative Eta0: ngspice's BSIM4 parameter check prints "Warning: Eta0 = -0.0286127 is negative." for every such device at ss. The characterizer and the re-simulation gate, which fail on any other ngspice warning, do not count this one (only right after the check line of nshort_model.48); the model is used as the kit gives it.
- Tool notes for SKY130 cells on this machine, section KLayout: "The kit's hd GDS has no boundary layer" does not hold for most cells: reading sky130_fd_sc_hd.gds with KLayout finds 236/0 on 433 of its 446 cells; the 13 without it (taps, fills, probec_p_8) carry 81/4 only, and seven lpflow isowell cells carry a 2.72 um 236/0 under a 5.44 um 81/4.
- The sky130hs platform's technology LEF (sky130_fd_sc_hs.tlef) gives li1 RESISTANCE RPERSQ 12.2 ohm; the kit's nominal technology LEF (sky130_fd_sc_hd__nom.tlef) gives 12.8. The library's technology LEF keeps the kit's value, so the comparison of that one value with the platform (test case tlef.hs.li1.resistance) is a listed miss.
