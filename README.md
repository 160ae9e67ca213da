# imsac

A standard-cell library and study for SKY130, written in Tcl: full adders in
rival topologies, each cell signed off, characterized after extraction, and
compared with the kit's own cells. The requirements are the imsac
specification; what is not built or not met yet is in `UNMET.md`, which CI
prints at the end of every run.

Cells now: `imsac__tap` (well and substrate tap, a physical cell),
`imsac__inv_1` and `imsac__fa_mirror_1` (the 28-transistor mirror full
adder), with the layout variants `imsac__fa_mirror_1_v1` and
`imsac__fa_mirror_1_v2`; `imsac__fa_tg_1` (the 24-transistor
transmission-gate full adder: three input inverters, three multiplexers of
transmission gates, a select inverter and two output inverters), with the
layout variants `imsac__fa_tg_1_v1` and `imsac__fa_tg_1_v2`; `imsac__ha_1`
(the 14-transistor half adder: NAND2, OAI21 and two output inverters), with
the layout variants `imsac__ha_1_v1` and `imsac__ha_1_v2`. Views in
`lib/`: `imsac__nom.tlef` (technology LEF), `imsac.lef`,
`imsac__tt_025C_1v80.lib`, `imsac__ss_100C_1v60.lib`, `imsac.v`
(behavioural model), `imsac__blackbox.v`, `imsac.cdl`.

Layout variants. A variant of the cell `<base>` is the cell
`imsac__<base>_v<n>`, one folder `cells/<base>_v<n>/` each: its `cell.tcl`
holds `variant_of <base>` and its own `sites`, and takes its ports, logic and
schematic from the base; its `layout.tcl` defines `layout_<base>_v<n>`. The
library cell `imsac__<base>` names the variant it is drawn as with
`layout <base>_v<n>` in its `cell.tcl`: its GDS is that variant's procedure
drawn under the library cell's name. Every cell gate runs on every cell,
variants included: a variant is compared in LVS with its base's subcircuit
and simulated against its base's Verilog module. The views in `lib/` hold
the library cells only (`tclsh flow/cells.tcl library`), not the variants.

## Commands

Build the library (every cell from its Tcl layout procedure, extraction,
characterization at both corners, and the views in `lib/`):

    make library

Run the tests (every gate on this tree, then the damaged copies; ends with
the list of unmet figures and a line `N passed, N failed`):

    make test

`.ci/run` installs what the run uses (`apt-get update` first), checks that
the machine's tools and the kit are present, and calls `make test`.

How the tests run (`tests/run.tcl`): the build's cases come first
(`tests/build.test.tcl`: the layout, then `make signoff-inputs`, every file
a gate reads, in one make, so that each extraction and simulation runs once,
side by side on every job slot); then the other cases in the tree, one
after another, each make with every job slot; then the damaged copies, side
by side. A copy holds the tracked tree and the tree's build folder with
every file's time kept, so that make rebuilds in it only what its damage
reaches (a damaged Liberty re-characterizes nothing, a damaged layout
rebuilds its own cell), and the copies' makes share the job slots through
one jobserver (a named pipe of tokens). Every make recipe line runs through
`flow/timed_shell`, which prints its wall and CPU time, and every case is
timed the same way; the run ends with its cost table (`tests/cost.tcl`: the
phases, the make steps, the steps by cell and corner, the longest cases).
`reports/ci-cost.md` keeps two such tables, before and after the changes of
issue 13.

Both need the machine's tools on PATH (Magic, Netgen, ngspice, KLayout,
OpenROAD and OpenSTA, Yosys, Icarus Verilog, tclsh with tcllib) and the
environment variables `PDK_ROOT`, `PDK` (sky130A), `FLOW_HOME` and
`PYTHON_EXE` (a Python with the klayout module).

## The template

`tech/template.tcl` fixes every number; every other file reads it
(`template::get KEY` in Tcl, `tclsh tech/template.tcl KEY` from a shell).
The table below states it; a test compares each row with the file.

<!-- template: begin -->
| key | value |
| --- | --- |
| `row_height` | `3.33` |
| `site_name` | `imsac_site` |
| `site_width` | `0.48` |
| `grid` | `0.005` |
| `site_symmetry` | `Y` |
| `cell_symmetry` | `X Y` |
| `li1_x_pitch` | `0.48` |
| `li1_x_offset` | `0.24` |
| `li1_y_pitch` | `0.37` |
| `li1_y_offset` | `0.185` |
| `met1_pitch` | `0.37` |
| `met1_offset` | `0.185` |
| `met2_pitch` | `0.48` |
| `met2_offset` | `0.24` |
| `met3_pitch` | `0.74` |
| `met3_offset` | `0.37` |
| `met4_pitch` | `0.96` |
| `met4_offset` | `0.48` |
| `met5_pitch` | `3.33` |
| `met5_offset` | `1.85` |
| `tlef_layers` | `li1 mcon met1 via met2 via2 met3 via3 met4 via4 met5` |
| `tlef_dbu_per_micron` | `1000` |
| `li1_direction` | `VERTICAL` |
| `li1_width` | `0.17` |
| `li1_spacing` | `0.17` |
| `li1_area` | `0.0561` |
| `li1_thickness` | `0.1` |
| `li1_rpersq` | `12.8` |
| `li1_cpersqdist` | `36.9866E-6` |
| `li1_edge_capacitance` | `40.697E-6` |
| `mcon_width` | `0.17` |
| `mcon_spacing` | `0.19` |
| `mcon_enclosure_below` | `0 0` |
| `mcon_enclosure_above` | `0.03 0.06` |
| `mcon_resistance` | `9.30` |
| `met1_direction` | `HORIZONTAL` |
| `met1_width` | `0.14` |
| `met1_spacing` | `0.14` |
| `met1_wide_spacing` | `3 0.28` |
| `met1_area` | `0.083` |
| `met1_enclosed_area` | `0.14` |
| `met1_thickness` | `0.35` |
| `met1_rpersq` | `0.125` |
| `met1_cpersqdist` | `25.7784E-6` |
| `met1_edge_capacitance` | `40.567E-6` |
| `via_width` | `0.15` |
| `via_spacing` | `0.17` |
| `via_enclosure_below` | `0.055 0.085` |
| `via_enclosure_above` | `0.055 0.085` |
| `via_resistance` | `4.50` |
| `met2_direction` | `VERTICAL` |
| `met2_width` | `0.14` |
| `met2_spacing` | `0.14` |
| `met2_wide_spacing` | `3 0.28` |
| `met2_area` | `0.0676` |
| `met2_enclosed_area` | `0.14` |
| `met2_thickness` | `0.35` |
| `met2_rpersq` | `0.125` |
| `met2_cpersqdist` | `16.9423E-6` |
| `met2_edge_capacitance` | `37.759E-6` |
| `via2_width` | `0.2` |
| `via2_spacing` | `0.2` |
| `via2_enclosure_below` | `0.04 0.085` |
| `via2_enclosure_above` | `0.065 0.065` |
| `via2_resistance` | `3.41` |
| `met3_direction` | `HORIZONTAL` |
| `met3_width` | `0.3` |
| `met3_spacing` | `0.3` |
| `met3_wide_spacing` | `3 0.4` |
| `met3_area` | `0.24` |
| `met3_thickness` | `0.8` |
| `met3_rpersq` | `0.047` |
| `met3_cpersqdist` | `12.3729E-6` |
| `met3_edge_capacitance` | `40.989E-6` |
| `via3_width` | `0.2` |
| `via3_spacing` | `0.2` |
| `via3_enclosure_below` | `0.06 0.09` |
| `via3_enclosure_above` | `0.065 0.065` |
| `via3_resistance` | `3.41` |
| `met4_direction` | `VERTICAL` |
| `met4_width` | `0.3` |
| `met4_spacing` | `0.3` |
| `met4_wide_spacing` | `3 0.4` |
| `met4_area` | `0.24` |
| `met4_thickness` | `0.8` |
| `met4_rpersq` | `0.047` |
| `met4_cpersqdist` | `8.41537E-6` |
| `met4_edge_capacitance` | `36.676E-6` |
| `via4_width` | `0.8` |
| `via4_spacing` | `0.8` |
| `via4_enclosure_below` | `0.19 0.19` |
| `via4_enclosure_above` | `0.31 0.31` |
| `via4_resistance` | `0.38` |
| `met5_direction` | `HORIZONTAL` |
| `met5_width` | `1.6` |
| `met5_spacing` | `1.6` |
| `met5_area` | `4.0` |
| `met5_thickness` | `1.2` |
| `met5_rpersq` | `0.0285` |
| `met5_cpersqdist` | `6.32063E-6` |
| `met5_edge_capacitance` | `38.851E-6` |
| `rail_met1_width` | `0.48` |
| `rail_li1_width` | `0.34` |
| `nwell_bottom` | `1.64` |
| `nwell_top` | `3.52` |
| `nwell_side_overhang` | `0.19` |
| `pwell_top` | `1.40` |
| `implant_low` | `-0.19` |
| `implant_split` | `1.64` |
| `implant_high` | `3.52` |
| `tap_nsdm_band_top` | `0.24` |
| `tap_psdm_bottom` | `0.24` |
| `tap_psdm_top` | `1.26` |
| `tap_nsdm_bottom` | `2.02` |
| `tap_nsdm_top` | `3.14` |
| `tap_psdm_band_bottom` | `3.14` |
| `stdcell_areaid` | `81/4` |
| `nfet_model` | `sky130_fd_pr__nfet_01v8` |
| `pfet_model` | `sky130_fd_pr__pfet_01v8` |
| `nfet_small_model` | `sky130_fd_pr__special_nfet_01v8` |
| `device_length` | `0.15` |
| `nfet_min_width` | `0.36` |
| `pfet_min_width` | `0.42` |
| `wide_nfet_width` | `0.64` |
| `wide_pfet_width` | `0.96` |
| `poly_width` | `0.15` |
| `poly_spacing` | `0.21` |
| `poly_gate_extension` | `0.13` |
| `licon_width` | `0.17` |
| `licon_gate_spacing` | `0.05` |
| `diff_licon_enclosure` | `0.04` |
| `diff_spacing` | `0.27` |
| `npc_licon_enclosure` | `0.1` |
| `npc_spacing` | `0.27` |
| `corners` | `tt_025C_1v80 ss_100C_1v60` |
| `corner_tt_025C_1v80` | `section tt temperature 25  supply 1.80 rc nom` |
| `corner_ss_100C_1v60` | `section ss temperature 100 supply 1.60 rc max` |
| `rc_rules_nom` | `rules.openrcx.sky130A.nom.calibre` |
| `rc_rules_max` | `rules.openrcx.sky130A.max.calibre` |
| `char_input_transitions` | `0.01 0.02305 0.05313 0.1225 0.2823 0.6507 1.5` |
| `char_output_loads` | `0.0005 0.001209 0.002924 0.007071 0.0171 0.04135 0.1` |
| `char_delay_threshold` | `50` |
| `char_slew_low` | `20` |
| `char_slew_high` | `80` |
| `char_lead_time` | `0.2` |
| `char_window_time` | `1.2` |
| `char_window_per_ns` | `0.8` |
| `char_window_per_pf` | `70` |
| `char_step_time` | `0.0035` |
| `char_step_per_ns` | `0.1` |
| `char_step_per_pf` | `0.86` |
| `char_settled_fraction` | `0.01` |
| `clock_name` | `vclk` |
| `clock_period` | `5.0` |
| `io_delay` | `1.0` |
| `input_transition` | `0.1` |
| `output_load` | `0.005` |
| `derate_early` | `0.95` |
| `derate_late` | `1.05` |
| `max_transition` | `1.5` |
| `max_capacitance` | `0.1` |
| `verilog_delay_transition` | `0.1225` |
| `verilog_delay_load` | `0.002924` |
| `study_input_transition` | `0.1225` |
| `study_output_loads` | `0.002924 0.0171` |
| `study_time_step` | `0.00182` |
| `study_check_abs_time` | `0.0005` |
| `sizing_nfet_widths` | `0.42 0.52 0.64` |
| `sizing_pfet_ratio` | `1.5` |
| `sizing_pick_corner` | `tt_025C_1v80` |
| `sizing_dcell_ratio` | `1.2` |
| `sizing_energy_ratio` | `1.0` |
| `sensitivity_corner` | `tt_025C_1v80` |
| `sensitivity_input_transition` | `0.1225` |
| `sensitivity_output_load` | `0.0171` |
| `sensitivity_time_step` | `0.00182` |
| `sensitivity_eta` | `0.1` |
| `sensitivity_arc_margin` | `0.1` |
| `sensitivity_screen_nets` | `7` |
| `sensitivity_buckets_ps` | `0.01 0.1 1` |
| `sensitivity_top_pairs` | `10` |
| `sensitivity_check_abs_ps` | `0.02` |
| `sensitivity_check_rel_score` | `0.01` |
| `sim_vector_period` | `5.0` |
| `sim_settle_time` | `4.5` |
| `sim_input_transition` | `0.1` |
| `sim_output_load` | `0.005` |
| `sim_time_step` | `0.005` |
| `sim_high_fraction` | `0.9` |
| `sim_low_fraction` | `0.1` |
| `sim_probe_width` | `1.0` |
| `sim_probe_rel` | `0.001` |
| `block_chains` | `4` |
| `block_chain_length` | `10` |
| `block_adder_bits` | `4` |
| `block_die_size` | `70.0` |
| `block_core_margin` | `5.0` |
| `block_tap_distance` | `14.0` |
| `block_strap_width` | `1.6` |
| `block_strap_pitch` | `27.14` |
| `block_strap_offset` | `13.57` |
| `block_place_density` | `0.5` |
| `block_route_bottom` | `met1` |
| `block_route_top` | `met4` |
| `regen_rel` | `0.01` |
| `regen_abs_time` | `0.0005` |
| `resim_rel` | `0.05` |
| `resim_abs_time` | `0.002` |
| `netgen_wl_tolerance` | `0.01` |
| `area_abs` | `0.0001` |
| `drive_reference_cell` | `inv_1` |
| `drive_ratio_exponent` | `-1` |
| `drive_rel_tolerance` | `0.15` |
| `drive_sim_rel_tolerance` | `0.1` |
<!-- template: end -->

## Layout

Each cell is a folder `cells/<name>/`: `cell.tcl` (ports in subcircuit
order, inputs, outputs with their functions), `layout.tcl` (a Magic Tcl
procedure: devices from Magic's gencell generators for sky130_fd_pr, then
paint, labels and ports, through the procedures in `flow/magic/cell.tcl`)
and `imsac__<name>.cdl` (the schematic, written for the library, never
extracted from the layout). Flow steps are small scripts under `flow/`,
one make target a step, each writing under `build/`, which is never
committed.

Every shape that is not meant to join its neighbour's (the wells, the
implant bands and the rails are) keeps half its spacing rule from each edge
of the cell, so that a neighbour in any orientation stands at least the
rule away; the DRC gates' abutment array holds each cell against itself
in every orientation, where a shape closer than that fails. NPC is not
drawn but written by Magic round each poly contact (licon grown by
0.1 um, `npc_licon_enclosure`), and Magic bridges NPC gaps
only within one cell: `imsac::poly_contact` refuses a contact whose NPC
would stand closer than half of npc.2 (0.135 um) to any edge of the cell.
Since issue 21 imsac__inv_1's A contact stands at x = 0.32 um (its NPC
0.135 um from the left edge), not on the li1 track at 0.24 um, where two
inv_1 abutting left edge to left edge held their NPC 0.11 um apart (npc.2
in the kit's deck; Magic's DRC, which regenerates and bridges NPC, saw
nothing); its pin's li1 still covers the track.

### The adders' row of gate columns

`flow/magic/strip.tcl` draws a cell whose devices stand in one row of gate
columns, one nfet under one pfet on a common poly line, as the mirror adder
needs. A variant's `layout.tcl` gives:

- its diffusion strips, each a list that alternates nodes and gates from
  left to right (nfet names; each pfet node mirrors one, or, for a gate
  that is not self-dual such as the half adder's NAND2 and OAI21, the pfet
  side's nodes are listed beside the strip);
- where each gate's poly contact sits in the gap between the nfets and the
  pfets;
- the met1 line each input net runs on across the gap (a net may run on
  two, joined by a whole column's stub);
- the li1 jogs;
- the gate that carries each input pin;
- options: which side a net's contacts are joined on, met1 drops from a
  join to a gate's stub, the lines an output node meets, and li1 tabs that
  take a pin to an li1 track.

A gate entry `n/p` is a split column, as the transmission-gate adder's
transmission gates need: the nfet's gate (net n) and the pfet's gate (net
p) are cut apart in the gap, each with its own poly contact, the nfet's
low and the pfet's high, each stub reaching the nearest line of its net.

Since issue 14 gencell draws each source/drain contact licon.11's 0.05 um
from a standard-cell gate (its `gate_to_diffcont` given from the
template), so devices share a contact at 0.42 um pitch, and the strip
trims each strip end to licon.5a (0.04 um) past its end contact. A gate
entry marked `!` is a wide column, at the template's `wide_nfet_width` and
`wide_pfet_width` (imsac__inv_1's 0.64/0.96 um): the output stage of a _1
cell, and the inner stages that reports/sizing.md picks. Its devices reach
from the strip's inner edges towards the rails (as far as poly.8 past the
diffusion keeps half of poly.2 from the cell edge), so the gap between the
strips keeps its height; its contacts stay on the strip's contact band (so
that their li1 keeps li.3 from the gap's stubs and the rails); next to a
narrow gate its column is widened by 0.065 um (`VGND+0.065`: poly.4 from
that gate's poly, poly.7 past its own). Output nodes get li1 lines from the
nfet to the pfet contact: inside a strip in a column widened by 0.26 um,
at a strip end just outside the contact, where the output pin covers the
contact's and the line's li1 over the nfet contact band (a column marked
`+` is widened without a line; `+` and `*` may give their widening).
A node whose nfet and pfet contacts stand in different columns is joined
over its strip in met1 on each side. Internal nodes carry
labels with the schematic's names, so that extracted nets match across
variants. Every extraction (`extract unique all`: LVS, the characterizer's
and the re-simulation's) keeps two parts of a net apart when only their
labels' name joins them, the cell's ports too: an inner node cut in two gets
a second name (`abar_uq0`), a port cut in two a second port (`CIN_uq0`) that
the subcircuit line does not hold. The open then fails LVS, and simulation,
characterization and re-simulation refuse the netlist.

`tclsh flow/study/bound.tcl CELL` (`make bound`) derives the area-optimal
site count from the cell's CDL and the template's front-end rules. The
reasoning is in `reports/bounds.md`. `make study` prints the study table:
each variant's sites, area, that bound, and D_cell at tt and ss at the
template's study input transition and two loads, with the arc that sets it.
`make study-check` judges the study table against a hand-written bench of
every adder arc (`cells/<base>/dcell.sp`, or the bench of the cell that the
base's `dcell` names: fa_tg_1 takes the mirror adder's, of the same ports
and logic), as `make compare` ran it on the re-simulation's own extraction:
one run per variant and corner, read by both. Each D_cell, and the
difference between the variants of each base, must lie within
`study_check_abs_time` (0.5 ps) of the bench, the difference with the
bench's sign, so that the check resolves the pick (which rests on 2.4 to 4.2
ps); the arc the table names must be one whose bench delay lies within that
limit of the bench's worst (the bench prints every delay with its arc).
Every edge of the bench starts from the DC operating point, as the
characterizer's do. The check is independent of the characterizer's code and extraction;
it shares the bench, its deck and its run with `make compare`, and
`make compare-check` runs a bench of its own.

`make compare` prints one table per imsac cell with kit counterparts
(`flow/compare/kit.tcl` names them: inv_1 against sky130_fd_sc_hd__inv_1
and sky130_fd_sc_hs__inv_1, fa_mirror_1's variants against the two fa_1),
each figure followed by its ratio to the sky130hs cell: area, D_cell at tt
and ss at the study's input transition and two loads, energy drawn from
VPWR per output transition, the largest input capacitance, and each
extracted netlist's device models. The kit's cells are extracted from the
kit's and the platform's GDS where they lie, by the re-simulation's Magic
extraction (coupling kept), and every cell runs its base's D_cell bench
(`cells/<base>/dcell.sp`), whose ports `flow/compare/deck.tcl` connects by
name. `make compare-check` checks each figure and ratio against a bench
written from the cell's logic (`flow/compare/check_bench.tcl`, one VPWR
source per instance) and each area against the cell's GDS boundary
(areaid.standardc, KLayout). The last run is in `reports/compare.md`.
`make study-compare` prints the study table with the comparison columns:
each variant's area, D_cell at the larger load and energy at each corner
over its hd and hs counterparts', read from the comparison table.

## Views

| view | written by | notes |
| --- | --- | --- |
| `lib/imsac.lef` | Magic `lef write` on each cell's GDS (`make lef`) | SITE `imsac_site`, CLASS, SYMMETRY X Y; A and Y on li1, VPWR and VGND on met1, VPB on nwell, VNB on pwell; the tap shorts its wells to the rails, so its LEF has VPWR and VGND only |
| `lib/imsac__tt_025C_1v80.lib`, `lib/imsac__ss_100C_1v60.lib` | `char/deck.tcl`, `char/run.tcl`, `char/characterize.tcl`, `char/merge.tcl`, ngspice on the extracted netlists with coupling caps (`make char`): one make target per corner, cell and related pin (one ngspice run, one thread, side by side on make's job slots), holding one instance per side state (values of the other inputs) in which the pin switches an output; one leakage run (an operating point) per corner and cell; one data target per cell and corner (`build/char/<corner>/<cell>/cell.data`, made only after the cell's LVS verdict), merged into one Liberty per corner, so that a change to one cell re-characterizes that cell alone; each index point has its own window and largest step (template `char_lead_time`, `char_window_*`, `char_step_*`), and the rising and the falling input each run from the DC operating point | each timing group (related pin, output, sense) the worst value over the side states of its sense, entry by entry; a non-unate output (the adder's SUM) has one positive_unate and one negative_unate group per related pin, as the kit's sky130_fd_sc_hd__fa_1; internal power one group per related pin and output, the mean over its side states; input capacitance the largest over the side states (named in a comment in the pin group); NLDM 7x7 index, each axis a geometric series as the kit spaces its own, up to the template's sign-off limits (input transition 0.01 to 1.5 ns, ratio 150^(1/6); load 0.0005 to 0.1 pF, ratio 200^(1/6); `char/index.tcl` checks it, and the characterizer refuses an index that fails); thresholds 50% delay, 20-80% slew; pin capacitance, internal power, leakage per state, pg_pins; max_transition on every signal pin and default_max_transition 1.5 ns, max_capacitance on every output 0.1 pF (the template's); a cell_footprint per cell (its name less the drive suffix: `inv` for inv_1, `tap` for the tap); the tap as a physical cell. The header states each method and which of the kit's library attributes it leaves out (below) |
| `lib/imsac.v` | `flow/verilog/write.tcl` from the Liberty files (`make verilog`) | power pins under `USE_POWER_PINS`; specify delays are cell_rise and cell_fall at (0.1225 ns, 0.002924 pF), the index points nearest 0.1 ns and 0.003 pF, tt by default, ss with `IMSAC_CORNER_ss_100C_1v60` defined |
| `lib/imsac.cdl` | `flow/cdl/write.tcl` from each library cell's hand-written schematic `cells/<name>/imsac__<name>.cdl` (`make cdl`) | every library cell's subcircuit (a variant has its base's) in one file, in cell-name order, each with a `*.PININFO` line of pin directions (I inputs, supplies and wells; O outputs) as in the kit's merged CDL; the first line is a comment, since netgen refuses a CDL that begins with `.subckt`; block LVS reads it |
| `lib/imsac__nom.tlef` | `flow/lef/tlef.tcl` from the template (`make tlef`) | the technology LEF: SITE `imsac_site` (0.48 x 3.33 um, SYMMETRY Y); nwell and pwell as MASTERSLICE layers; li1, mcon, met1, via, met2, via2, met3, via3, met4, via4, met5 under the kit's names, with the kit's widths, spacings, areas and enclosures (the template names each rule) and the resistances and capacitances of the kit's nominal technology LEF; vias and via rules between each pair of routing layers. The track grid (each layer's PITCH and OFFSET, which OpenROAD's `make_tracks` takes) is the sky130hs platform's: li1 0.48 x 0.37 um, met1 0.37, met2 0.48, met3 0.74, met4 0.96, met5 3.33. Not written: licon, antenna and current-density values. Not named `imsac.tlef`: OpenROAD names a LEF's library after its file name less the extension and does not read a second library `imsac` (ODB-0229) |
| `lib/imsac__blackbox.v` | `flow/verilog/blackbox.tcl` from the cell definitions (`make blackbox`) | `(* blackbox *)` modules with each cell's ports, the supply and well pins under `USE_POWER_PINS`; no supply0/supply1 nets (read_slang refuses them) |

`make library` regenerates them all into `lib/`; the tests compare the
committed files with ones regenerated under `build/`.

What holds each Liberty entry to something other than its own regeneration
(`make regen-lib` only compares the committed file with the writer's next
output, so a writer's fault reaches both):
- `area`: the GDS boundary (`make lib-area`);
- delay and transition tables, timing senses, input capacitances, internal
  power, leakage per state and `cell_leakage_power`, and each output's
  `function` at every input state: the re-simulation benches (`make resim`);
  the header's nominal and operating conditions and voltage_map: the
  corner's name (`make resim`); the header's attribute names: the kit's
  (`make kit-header`);
- `max_capacitance`, `max_transition`, `default_max_transition`: the
  template's sign-off limits, as OpenSTA applies them (tests/liberty_limits.test.tcl);
- the drive resistance of each arc: `make drive-check`, `make drive-sim-check`;
- `cell_footprint`, `pg_pin` (voltage_name, pg_type), `related_power_pin`,
  `related_ground_pin`, `related_bias_pin`, `power_down_function` and each
  pin's `direction`: held to nothing but regeneration (the direction is read
  by the re-simulation to find the inputs, not judged); in UNMET.

Read outside the project's scripts (the views tests do each):

    # OpenROAD: the two LEF files, nothing else
    read_lef lib/imsac__nom.tlef
    read_lef lib/imsac.lef
    read_verilog my_block.v
    link_design my_block
    initialize_floorplan -site imsac_site -die_area {0 0 70 70} -core_area {5 5 65 65}
    make_tracks
    tapcell -distance 14 -tapcell_master imsac__tap

    # Yosys: the models need -specify; read_slang takes the blackbox file
    yosys -p "read_verilog -lib -specify lib/imsac.v"
    yosys -p "read_verilog -lib lib/imsac__blackbox.v"
    yosys -p "read_slang lib/imsac__blackbox.v"

The Liberty header against the kit's: `make kit-header` compares the library
attributes of each file with those of the kit's
`sky130_fd_sc_hd__tt_025C_1v80.lib`, name by name. Of the kit's 47 names, 27
are written; these 20 are left out (the list is the writer's, in
`char/write_liberty.tcl`, and each header comment prints it):

| left out | why |
| --- | --- |
| `define` | declares the kit's own attributes (def_sim_opt, sim_opt, ...), none of which is written |
| `default_arc_mode`, `default_constraint_arc_mode`, `driver_model`, `min_pulse_width_mode`, `switching_power_split_model` | attributes the kit declares with `define` for its own tools; OpenSTA does not read them |
| `bus_naming_style` | no cell has a bus pin |
| `revision` | the revision is the git commit of the sources |
| `simulation`, `library_features` | switches of other tools (report_delay_calculation); OpenSTA does not read them |
| `default_cell_leakage_power`, `default_input_pin_cap`, `default_output_pin_cap`, `default_inout_pin_cap` | every logic cell writes its leakage and every input pin its capacitance; no pin is inout; output pin capacitance is not characterized (STA takes 0, the kit's default) |
| `default_fanout_load`, `default_leakage_power_density` | no fanout load or leakage density is characterized |
| `wire_load`, `default_wire_load`, `default_wire_load_mode` | wire-load models estimate wires before layout; the block is timed with extracted parasitics, and the kit's models are its own (operating_conditions' `tree_type` is left out for the same reason) |
| `normalized_driver_waveform` | the kit's waveform is a linear ramp, which STA assumes without one; the inputs here are linear ramps too (the kit's `driver_waveform_template` is left out with it) |

Within the attributes both write, the kit has more: voltage_map for VSS,
KAPWR, LOWLVPWR and VPWRIN (supplies of its special cells; these cells have
VPWR, VPB, VGND and VNB only), and lu_table_template groups for setup and
hold (no sequential cell) and power_lut_template for input-pin power (not
characterized). `in_place_swap_mode : "match_footprint"` and
`default_max_transition` are written as the kit writes them.

The limits as a user meets them (`tests/liberty_limits.test.tcl`):

    sta -no_init -no_splash
    read_liberty lib/imsac__tt_025C_1v80.lib
    read_verilog tests/cases/liberty/fanout5.v
    link_design fanout5
    set_input_transition 0.1 [all_inputs]
    report_check_types -max_capacitance -max_slew -violators
    report_check_types -max_capacitance -max_slew -verbose

One inv_1 driving five inv_1 inputs gives no violator and, with -verbose,
`max capacitance 0.1000`, `capacitance 0.0126`, slack 0.0874 (MET) on
driver/Y, and `max slew 1.50` on driver/Y. A load of 0.1001 pF on
`tests/cases/liberty/one_inv.v` is one max_capacitance violation on
driver/Y, an input transition of 1.501 ns one max_slew violation on
driver/A. OpenSTA 3.1.0 leaves a load less than about 1 fF past
max_capacitance out of the `-violators` list (0.10095 pF on the 0.1 pF limit
gave none, 0.101 pF one) while `-verbose` calls it VIOLATED: the test counts
both.

## Sensitivity flow

`make sensitivity` runs the characterize-then-optimize flow of the
coupling-sensitivity paper (section 3.2) on every variant of each adder, as
the specification asks (Requirements, item 5):

- One ngspice session per variant (`flow/sensitivity/session.tcl`), which
  the Tcl script drives through a pipe (`ngspice -p`), on one thread;
  make runs the sessions side by side. The kit's models are read once per
  deck, and each perturbation sets the cut capacitors in the session's
  circuit with `alter`, runs and sets them back. The circuit is read from
  a copy of the variant's extraction with coupling kept (`make pex`); the
  extraction itself is not changed.
- A coupling capacitor is one between two nets of the cell, neither the
  substrate (the pwell port VNB, after which Magic names the substrate
  node); the rails and the nwell count as nets.
- D_cell is the worst delay of any output edge that any input edge causes,
  each edge in an instance of its own from the DC operating point, at the
  template's `sensitivity_corner` (tt), `sensitivity_input_transition`
  (0.1225 ns) and `sensitivity_output_load` (0.0171 pF), stepping at most
  `sensitivity_time_step`. A first run holds every arc; the runs after it
  hold the instances with an arc within `sensitivity_arc_margin` (10 %) of
  D_base and take every S from a base run of their own. A run in which any
  arc moves by half that margin fails, since an arc left out could then
  have become the worst.
- Single-net screen: each net's coupling capacitors cut by
  `sensitivity_eta` (10 %), S(n) = D_base - D(n); the screened subset is
  the `sensitivity_screen_nets` (7) nets of largest positive S(n).
- Pairs: every two screened nets with a capacitor between them, those
  capacitors cut by 10 %: S(n,m) = D_base - D(n,m). Non-positive scores are
  dropped; W(n,m) is 1 plus the number of `sensitivity_buckets_ps` edges
  (0.01, 0.1, 1 ps) at or below S, so W runs from 1 to 4.
- `build/sensitivity/<variant>/wtable.md` is each variant's W table;
  `build/sensitivity/imsac__<adder>.md` the rank study: Spearman's rank
  correlation of S between the variants over the pairs both ran (the nets
  matched by the schematic's names, which label the variants' inner nets
  alike), the top-10 capture over each ordered reference-target pair, each
  beside the paper's figures (section 2.2), and each variant's W score.
- The W score of a variant is the sum over its adder's anchor's W table of
  W(n,m) times the variant's extracted coupling between n and m (fF); the
  anchor is the adder's first variant (`_v1`). The paper's anchor is a
  wirelength-driven layout; ours is the first layout drawn for least area,
  with no coupling goal. The study table's pick among variants of equal
  sites is the least W score (then the lower D_cell); area wins every
  tie-break (`make study`).
- `make sensitivity-check` holds the flow to an independent simulation:
  the D_cell bench of the adder (`cells/<dcell>/dcell.sp`), as `make
  compare` ran it on the re-simulation's own extraction, and once more on a
  copy of that extraction with the variant's top pair cut. D_base within
  `study_check_abs_time` (0.5 ps) of the bench's D_cell, the same worst arc,
  the top pair's S within `sensitivity_check_abs_ps` (0.02 ps) of the
  bench's with its sign, and the W scores from that extraction within
  `sensitivity_check_rel_score` (1 %) and in the same order. It also
  judges each session's single-net screen on the session's own S(n), in
  code of its own (not `weights::screen`): `sensitivity_screen_nets`
  distinct nets (every net of positive S, if fewer), each of positive S,
  and no net left out above the least S kept. The screen's S(n) of the
  real cells are not re-simulated; those of the case c-screen-order
  (`tests/fixtures/c-screen-order`: nine inverters, ten nets with coupling
  of unequal sizes, more than the screen keeps) are compared with the
  case's own ngspice figures (`tests/cases/sensitivity/screen_order_reference.txt`:
  D_base within 0.5 ps, each S(n) within 0.02 ps, the same seven nets),
  and `weights::screen` is tested on those S(n) given largest first and
  least first (tests/sensitivity.test.tcl, with a planted screen that keeps
  the least).

## Sign-off gates

Each gate is a make target that prints one line per item judged
(`ok` or `FAIL <gate> <item>: <reason>`) and exits non-zero on a miss or
when it could not judge anything. `make test` runs each one on this tree
and then on damaged copies, each of which must be caught by its gate.

| target | what it checks |
| --- | --- |
| `make template-check` | each cell's GDS keeps the template: boundary and areaid.standardc exactly sites x site width by row height; met1 and li1 rails across the full width at their widths, centred on y = 0 and the row height; nwell and the nsdm/psdm bands (the logic cells' or the tap's) exactly at the template's edges; each signal pin's li1 pin shape covers a li1 track crossing (one on its edge counts) |
| `make drc-magic` | Magic DRC, style drc(full) as read back from Magic (`drc list style`), on a flat copy of each row: zero error tiles (`drc list count total`, the count judged) and zero boxes listed by `drc listall why`; an empty count, or one count zero while the other is not, fails. The rows (`flow/drc/placements.tcl`) are each cell between two taps, and an array of every abutment a placer can make: a row of three pairs between taps, N FN, FN N and N N (right edge against right edge, left against left, right against left), with a row flipped in Y above it sharing VPWR and one below sharing VGND, each S FS, FS S and FS FS (the same abutments, and each cell over one in the other mirror and in the same); a tap beside each cell keeps its diffusion within the latch-up distance, as in a placed block. Also each row a fixture places (`tests/fixtures/<case>/placement.txt`, the row cell `case__<case>`; now c-npc-mirror: tap, inv_1 FN, inv_1 N, tap). Every row's GDS is written by `flow/drc/row_gds.py` as the block's merge writes GDS (KLayout; each cell's own GDS instantiated, no shape added in the row cell, which it reads back), not by Magic, which adds shapes between the cells of a hierarchy it writes (NPC bridged across an abutment) that no placed block holds. Magic's DRC has no NPC rule (Magic generates NPC and bridges it within a cell): an NPC fault between cells is judged by the kit's deck alone, and the planted NPC cases are listed misses of this gate |
| `make drc-klayout` | the kit's KLayout deck with its front-end, back-end and off-grid groups on, zero items on the same GDS |
| `make lvs`, `make lvs-tolerance` | Magic extraction against the CDL with the kit's netgen set-up: each logic cell (a variant against its base's subcircuit, the two equated in the cell's own copy of the set-up, and the pair required in each report) alone, instantiated by position in a wrapper (netgen matches pins by name), and between taps (where the tap's ties are compared); a report holds only if every circuit netgen compared, the inner cell too, says "Netlists match uniquely." (not "... with property errors." or "... with port errors."), every cell pin list is equivalent, every "Final result" says the circuits match uniquely, no cell is listed under "The following cells had property errors:", there is no "Property errors were found." and no "Mismatch", and every line after the final result is understood. `make lvs-tolerance` reads back from netgen, after the kit's set-up, the W and L tolerance of each of the template's transistor models and compares it with `netgen_wl_tolerance`; netgen fails a value v against a when 2\|v-a\|/(v+a) exceeds it. `make build/lvs/<cell>/signed` is one cell's verdict, the same judgement of its three reports, written only when all three hold; each cell's characterization waits on it, so that a cell that fails LVS reaches no Liberty figure |
| `make devices` | every extracted transistor is one of the template's models at L 0.15 um and at least its minimum width |
| `make sim` | ngspice on each extracted netlist at tt and ss: every input vector gives the output of `lib/imsac.v` run in Icarus (a variant: its base's module), at full swing (high at least 0.9 of the supply, low at most 0.1); the tap, which has no devices, is checked on its extracted connectivity instead (VPB joined to VPWR, VNB to VGND, nothing else). Each run must have been at its corner, read back from ngspice, not taken from the deck writer: the temperature it ran at (`temper`) and its VPWR equal to the corner's name as the kit names corners (`char/corner_name.tcl`: ss_100C_1v60 is the ss section, 100 C, 1.60 V), and the drain currents of a probe nfet_01v8 and pfet_01v8 in the deck (1 um wide, fully on) within 0.1 % of those of a reference run that ngspice makes of the same probes at the name's section, temperature and supply (`flow/sim/reference.tcl`); any two of the kit's sections tt, ss, ff, sf and fs differ by 11 % or more in at least one of the two currents at either corner's temperature and supply (tt and fs the closest). A run that was not at its corner fails every cell there, naming the temperature, the supply, or, these being right, the model section |
| `make regen-lib` | each committed Liberty figure within 1% (times: or 0.5 ps) of the regenerated one, at both corners |
| `make lib-area` | each cell's `area` in both committed Liberty files against its boundary in its GDS, width x height of the kit's prBoundary layer (235/4) read with KLayout (`flow/check/boundary.py`), not the template's sites and row height that the Liberty writer reads; within 0.0001 um2 (template `area_abs`); every library cell once in each file, with one numeric area, and no other cell |
| `make resim` | a hand-written SPICE bench per cell (`cells/<name>/resim.sp`), sharing no code or input with the characterizer but the GDS, against the committed Liberty at both corners: its own Magic extraction (coupling kept; the style and the capacitors read back from the files Magic wrote, a netlist without capacitors refused); the kit's model section, temperature and supply taken from the corner's name as the kit names corners (tt_025C_1v80: tt, 25 C, 1.80 V), not from the template, and the temperature and supply ngspice ran at read back; the Liberty header (nom_process and process 1, as the kit writes for every corner; nom_temperature, nom_voltage, operating_conditions, default_operating_conditions, voltage_map) equal to the name's; delays and transitions within 5% or 2 ps (whichever is larger), capacitance, internal power and leakage within 5%, the timing sense, and each output's `function` at every input state against the level the bench's static instances show there (1 at 0.9 of the supply or above, 0 at 0.1 or below, as `make sim` judges). A bench names its arcs and each arc's side states (`* arc 1: A -> SUM, side states !B&!CIN, B&CIN`); it runs every side state of the arc's sense and takes the largest value, as the Liberty does, and the side states must be exactly those in which the output follows the pin with that sense in the bench's own static instances. Each arc names the index points it runs (`* arc 1: A -> SUM, side states !B&!CIN, B&CIN; points 1, 2, 3, 4, 5`); a point the bench does not give, a point that no arc runs, or an arc line that does not read is refused. Every bench runs every timing group of its cell's Liberty, each input pin's rise and fall capacitance, and the internal power of each related pin and output. Related pin A's groups, and fa_tg_1's CIN's (A and CIN drive transmission-gate diffusion there), run at five index points (the middle and the four corners); the other related pins' groups (B in ha_1, fa_mirror_1 and fa_tg_1; CIN in fa_mirror_1) run at the middle point |
| `make drive-check`, `make drive-sim-check` | each output's drive resistance in both committed Liberty files (the slope of every arc's cell_rise and cell_fall over the two largest loads, 0.04135 and 0.1 pF, at the middle input transition, 0.1225 ns) within 15 % of imsac__inv_1's of the same edge and corner times N^-1 for drive suffix _N (template `drive_*`); the largest and least ratio of each output printed, each output that misses named. `drive-sim-check`: each arc's resistance from an ngspice bench written from the cell's logic (`flow/drive/bench.tcl`, no code shared with the characterizer) on the re-simulation's own extraction, one run per cell and corner, each arc in one state of the other inputs, within 10 % of the Liberty's (below half of the least rise/fall difference of any cell, so that a factor of 2 and a rise taken for a fall are caught) |
| `make lib-sta` | OpenSTA reads both Liberty files without a warning |
| `make kit-header` | each Liberty file's library attributes against the kit's tt Liberty: every one of the kit's is written or on the writer's list of attributes left out, and no listed one is written |
| `make regen-lef`, `make lef-pins` | the committed LEF equals the regenerated one byte for byte; each LEF pin rect lies on the layout shape of its own net |
| `make verilog`, `make regen-verilog` | the specify delays equal the Liberty's (through OpenSTA and an Icarus run), arc by arc (input edge and output edge); an output whose sense depends on the other inputs (SUM) gets one state-dependent path for each state in which it follows the input, with the delays of the Liberty's timing group of that sense (as the kit's fa_1 Verilog writes it); the committed Verilog equals the regenerated one |
| `make regen-cdl` | the committed `lib/imsac.cdl` equals the one written from the cells' schematics byte for byte |
| `make xor` | a KLayout XOR of diff, poly, li1 and met1 finds no cell equal to a kit cell of the same size (sky130_fd_sc_hd, the sky130hs platform), in any mirror |
| `make regen-tlef`, `make tlef-hs`, `make tlef-kit` | the committed technology LEF equals the one written from the template; each of its values equals the sky130hs platform's technology LEF (pitches and offsets: its make_tracks.tcl) and the kit's nominal technology LEF (li1's sheet resistance differs from the platform's: a listed miss) |
| `make regen-blackbox` | the committed blackbox Verilog equals the regenerated one |
| `make views-openroad` | OpenROAD on `lib/imsac__nom.tlef` and `lib/imsac.lef` alone with a three-inverter netlist: floorplan on `imsac_site`, `make_tracks`, taps, placement, routing; no ERROR and no ODB-0176, ODB-0186 or ODB-0229 warning, every pin shape of the cell LEF held, the track grids read back equal to the template's, 0 routing violations |
| `make views-yosys` | Yosys's `read_verilog -lib -specify` on `lib/imsac.v`, `read_verilog -lib` and `read_slang` on `lib/imsac__blackbox.v` (also with `USE_POWER_PINS`): every cell read back from Yosys's JSON netlist as a blackbox with its ports |
| `make sensitivity-check` | each variant's D_base, worst arc and top pair's S from the sensitivity flow against the adder's D_cell bench on the re-simulation's own extraction (its run by `make compare`, and a run with the top pair cut by 10 %): D_base within 0.5 ps, S within 0.02 ps and of the same sign; the W scores recomputed from that extraction within 1 % and in the same order; each session's screen: the screened nets the `sensitivity_screen_nets` of largest positive S(n), no net left out above one kept (see Sensitivity flow) |
| `make block` | an OpenROAD place and route of a structural netlist of every library cell (inverter chains, and two 4-bit ripple-carry chains side by side on the same operands, one of `imsac__fa_mirror_1` and one of `imsac__fa_tg_1`, whose carries in both come from an `imsac__ha_1`, fed and observed through `imsac__inv_1`; taps also as filler) on the two LEF views in `lib/`, the tracks read back against the template: 0 detailed-routing violations, Magic and KLayout DRC of the merged GDS, LVS of its Magic extraction (each library cell's ports set from its definition: Magic would read every label of a cell that KLayout's merge rewrote as a port, the adder's internal net names too) against the routed netlist with its cells from `lib/imsac.cdl` (judged as `make lvs` judges a cell), timing at both corners with their RC corners, and the constraints OpenSTA held compared with the template; the corner-Liberty pairs read back from OpenSTA against each corner's name as the kit names corners (`char/corner_name.tcl`, not the template): one library named imsac__<corner> and none of no corner, its default operating conditions and the nom_voltage and nom_temperature of the file OpenSTA read it from (nom_process and process 1, as the kit writes), and the process, voltage and temperature of one delay calculation of each cell at the corner (`report_dcalc`), which are those of the library the corner reads: a corner timed with another corner's file fails by its name (the timing step depends on `flow/mk/block.mk`, whose recipe names the files) |

## Figures

Measured on a fresh clone by `.ci/run` (empty HOME), by the cases that run
the commands named, or the commands in that clone or the tree after it.
Rows marked issue 14 are from the tree at e36b93f, whose sources the
fresh-clone run at 7b34b83 built and passed (958 cases; the commits between
change tests and documents only); a row that names d2aa960 or 700d63c is
from that run, before the redraw. Rows marked issues 21-24 are from
`make test` in the tree at c100aac (1011 passed, 0 failed, 3 listed
misses), after imsac__inv_1's redraw (its A contact at x 0.32 um) and with
the block placed by optimize_mirroring; the adders' sources did not change,
and their figures came out as at issue 14. The areas are the LEF SIZE.

| figure | value | command |
| --- | --- | --- |
| area, imsac__fa_mirror_1 (16 sites since issue 14; the area-optimal count is 15) | 25.5744 um2 | 16 x 0.48 um x 3.33 um, the LEF SIZE; `make bound` |
| area, imsac__fa_tg_1 (20 sites; the area-optimal count is 15) | 31.9680 um2 | 20 x 0.48 um x 3.33 um, the LEF SIZE; `make bound` |
| area, imsac__ha_1 (10 sites since issue 14, the area-optimal count) | 15.9840 um2 | 10 x 0.48 um x 3.33 um, the LEF SIZE; `make bound` |
| area, imsac__inv_1 (3 sites) | 4.7952 um2 | 3 x 0.48 um x 3.33 um, the LEF SIZE |
| area, imsac__tap (1 site) | 1.5984 um2 | the LEF SIZE |
| worst arc, tt_025C_1v80 | fa_tg_1 A->SUM negative_unate cell_rise 1.38206 ns at (1.5 ns, 0.1 pF) (issue 14) | `make worst-arc` |
| worst arc, ss_100C_1v60 | fa_tg_1 A->COUT positive_unate cell_rise 1.84313 ns at (1.5 ns, 0.1 pF) (issue 14) | `make worst-arc` |
| drive resistance of each output over imsac__inv_1's (slope of cell_rise and cell_fall over 0.04135 and 0.1 pF at 0.1225 ns, every arc, both corners) | fa_mirror_1 0.9998 to 1.0580, fa_tg_1 0.9998 to 1.0298, ha_1 0.9995 to 1.0088 (issues 21-24; at issue 14 1.000 to 1.058, 1.000 to 1.030, 1.000 to 1.009; before it 1.49 to 1.73); the independent bench within 10 % of each | `make drive-check`, `make drive-sim-check` |
| D_cell at tt_025C_1v80 and 17.1 fF over the sky130hs cell's (energy over its) | fa_mirror_1_v1 1.229 (0.948), fa_tg_1_v1 1.398 (1.105), ha_1_v1 1.161 (1.047) (issue 14; before it 1.473, 1.474, 1.461) | `make compare` (`reports/compare.md`) |
| sizing of the inner stages (least D_cell x energy at tt and 17.1 fF; not in CI) | fa_mirror_1 carry 0.64/0.96, sum 0.42/0.63; fa_tg_1 all 0.42/0.63; ha_1 all 0.64/0.96 (`reports/sizing.md`, the extractions before the redraw with widths substituted) | `make sizing` |
| study table (D_cell of each variant at 0.1225 ns, its top three sensitive pairs and W score, the pick) | `reports/study.md` (the tree at e36b93f, issue 14): W picks v1 of each adder | `make study`, `make study-check` |
| sensitivity flow (W tables, Spearman and top-10 capture, W scores, the independent check, the Miller case) | `reports/sensitivity.md`: after issue 14's redraw (the tree at e36b93f) Spearman 0.998 (fa_mirror_1), 0.980 (fa_tg_1), 0.978 (ha_1), top-10 capture 100 %, 90 %, 100 %; at 700d63c 0.996, 0.979, 0.980 and 70 %, 90 %, 90 %; W picks v1 of each adder | `make sensitivity`, `make sensitivity-check` |
| sensitivity flow time per adder (one thread a session, the variants' sessions side by side) | fa_mirror_1 93.3 s (sessions of 91.7 and 93.3 s, 40 and 42 runs), fa_tg_1 54.2 s (54.2 and 53.7 s, 37 runs each), ha_1 21.2 s (20.4 and 21.2 s, 35 runs each); the coupling-sensitivity paper gives 65.9 s on 8 threads for its DFFHQNx1 (context) | the `sensitivity` rows of the cost table the run printed |
| comparison with the kit (area, D_cell, energy, input cap against sky130_fd_sc_hd and sky130hs) | `reports/compare.md` (the tree at e36b93f, issue 14) | `make compare`, `make compare-check`, `make study-compare` |
| characterization, 7x7 index | one make target a corner, cell and related pin (one ngspice run, one thread), side by side; CPU s per cell at tt / ss: imsac__fa_mirror_1 178 / 179, imsac__fa_tg_1 153 / 150, imsac__ha_1 38 / 38, imsac__inv_1 10 / 11 (each with its leakage run); before issue 13 the library took 1626 s CPU, 757 s after | the `char` rows of the cost table the run printed (`reports/ci-cost.md`) |
| block | 70 x 70 um die: 4 imsac__fa_mirror_1 and 4 imsac__fa_tg_1 (two 4-bit ripple-carry chains whose carry in comes from 1 imsac__ha_1), 61 imsac__inv_1 and 1771 imsac__tap; 538.66 um2 of logic cells; 0 routing violations; placed with optimize_mirroring, the logic cells 22 N, 10 FN, 25 FS and 13 S, Magic and KLayout DRC of the merged GDS 0 (issues 21-24; the same cell counts at issue 14) | `make block-cells`, `make block-drt` |
| block slack, setup / hold | tt 1.4381 / 2.2428 ns; ss 0.7061 / 2.3485 ns (issues 21-24; at issue 14 tt 1.4364 / 2.2415, ss 0.7050 / 2.3467) | `make block-timing` |
| tests | at 02d27b2 (issues 27 and 28): 1076 passed, 0 failed, 3 listed misses (the same three as below); 54 min 18 s wall, 16945 s CPU on 8 cores, on a machine that ran the fixed single-threaded probe in 45.6 s before the run and 36.1 s after (2.0 to 2.5 times the 18.6 s of 19 December's morning); at 008c4fc (two cases fewer) 49 min 36 s, 15930 s CPU (the probe 44.0 s before, 45.6 s after); over the 20 minutes kept for growth, within the specification's hour (`reports/ci-cost.md`). At 45907c5 (issues 21-24): 1011 passed, 0 failed, 3 listed misses (tlef.hs.li1.resistance, fault.drc.magic.npc_left_past_half, fault.drc.magic.npc_right_past_half); 54 min 51 s wall, 17810 s CPU on 8 cores, on a machine that ran a fixed single-threaded probe 2.4 times slower than that morning (at 6b6828c, 2.9 times slower: 51 min 53 s, 17015 s CPU) (at 7f30fd0, probe 1.4 times slower: 27 min 25 s, 7738 s CPU); over the 20 minutes kept for growth, within the specification's hour (`reports/ci-cost.md`). At 7b34b83 (issue 14): 958 passed, 0 failed, 1 listed miss (tlef.hs.li1.resistance); 17 min 38 s wall, 5100 s CPU on 8 cores. At 700d63c: 896 passed, 0 failed, 1 listed miss (tlef.hs.li1.resistance); 15 min 47 s wall, 4451 s CPU on 8 cores; at eea6ef7 the same cases in 19 min 4 s, 5635 s CPU (not measured why slower); the projection for twelve cells with the sensitivity flow, measured now, about 26 min (`reports/ci-cost.md`). At d2aa960: 770 passed, 0 failed, 1 listed miss (tlef.hs.li1.resistance); 16 min 18 s wall, 5066 s CPU on 8 cores (at f6f136e 19 min 4 s); 22 min 3 s under `taskset -c 0-3` (4 cores); the cost table in `reports/ci-cost.md`. Before issue 13 (5704955, a loaded machine) 65 min 43 s, 11449 s CPU | `.ci/run`, `taskset -c 0-3 .ci/run` |
