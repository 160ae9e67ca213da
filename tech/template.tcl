# imsac template: the one place that fixes the library's numbers.
# Every layout procedure, flow step and check reads them from here:
#   Tcl:   source tech/template.tcl; template::get row_height
#   shell: tclsh tech/template.tcl row_height
# Lengths are in um, times in ns, capacitances in pF, unless a name says otherwise.

namespace eval template {
    variable values [dict create]

    proc set_values {args} {
        variable values
        foreach {key value} $args {
            dict set values $key $value
        }
    }

    proc get {key} {
        variable values
        if {![dict exists $values $key]} {
            error "template: no value named '$key'"
        }
        return [dict get $values $key]
    }

    proc keys {} {
        variable values
        return [dict keys $values]
    }
}

# Row and site (the specification, Requirements, item 1).
template::set_values \
    row_height      3.33 \
    site_name       imsac_site \
    site_width      0.48 \
    grid            0.005

# LEF symmetry of the site (rows flip in Y) and of every cell.
template::set_values \
    site_symmetry   Y \
    cell_symmetry   {X Y}

# Routing grid. li1 carries the pins; a pin covers at least one li1 track
# crossing (x_offset + i*x_pitch, y_offset + j*y_pitch).
template::set_values \
    li1_x_pitch     0.48 \
    li1_x_offset    0.24 \
    li1_y_pitch     0.37 \
    li1_y_offset    0.185 \
    met1_pitch      0.37 \
    met1_offset     0.185

# Tracks above met1, the same in x and y: pitch and offset as the sky130hs
# platform's make_tracks.tcl sets them (the block's track grid is the
# platform's).
template::set_values \
    met2_pitch      0.48 \
    met2_offset     0.24 \
    met3_pitch      0.74 \
    met3_offset     0.37 \
    met4_pitch      0.96 \
    met4_offset     0.48 \
    met5_pitch      3.33 \
    met5_offset     1.85

# Technology LEF (lib/imsac.tlef, written by flow/lef/tlef.tcl): the layers
# from li1 up, bottom first, the database units, and each layer's values.
# Widths, spacings, areas and enclosures are the kit's design rules, each
# named by its rule in the kit's KLayout deck (sky130A_mr.drc); directions,
# thicknesses, resistances (ohm per square; ohm per cut) and capacitances
# (pF/um2 to the substrate, pF/um of edge) are read from the kit's nominal
# technology LEF (sky130_fd_sc_hd__nom.tlef). <layer>_wide_spacing is
# {width spacing}: the spacing of a wire at least that wide.
template::set_values \
    tlef_layers     {li1 mcon met1 via met2 via2 met3 via3 met4 via4 met5} \
    tlef_dbu_per_micron 1000
template::set_values li1_direction        VERTICAL
template::set_values li1_width            0.17       ;# li.1
template::set_values li1_spacing          0.17       ;# li.3
template::set_values li1_area             0.0561     ;# li.6
template::set_values li1_thickness        0.1
template::set_values li1_rpersq           12.8
template::set_values li1_cpersqdist       36.9866E-6
template::set_values li1_edge_capacitance 40.697E-6
template::set_values mcon_width           0.17       ;# ct.1
template::set_values mcon_spacing         0.19       ;# ct.2
template::set_values mcon_enclosure_below {0 0}      ;# ct.4
template::set_values mcon_enclosure_above {0.03 0.06} ;# m1.4, m1.5
template::set_values mcon_resistance      9.30
template::set_values met1_direction       HORIZONTAL
template::set_values met1_width           0.14       ;# m1.1
template::set_values met1_spacing         0.14       ;# m1.2
template::set_values met1_wide_spacing    {3 0.28}   ;# m1.3ab
template::set_values met1_area            0.083      ;# m1.6
template::set_values met1_enclosed_area   0.14       ;# m1.7
template::set_values met1_thickness       0.35
template::set_values met1_rpersq          0.125
template::set_values met1_cpersqdist      25.7784E-6
template::set_values met1_edge_capacitance 40.567E-6
template::set_values via_width            0.15       ;# via.1a
template::set_values via_spacing          0.17       ;# via.2
template::set_values via_enclosure_below  {0.055 0.085} ;# via.4a, via.5a
template::set_values via_enclosure_above  {0.055 0.085} ;# m2.4, m2.5
template::set_values via_resistance       4.50
template::set_values met2_direction       VERTICAL
template::set_values met2_width           0.14       ;# m2.1
template::set_values met2_spacing         0.14       ;# m2.2
template::set_values met2_wide_spacing    {3 0.28}   ;# m2.3ab
template::set_values met2_area            0.0676     ;# m2.6
template::set_values met2_enclosed_area   0.14       ;# m2.7
template::set_values met2_thickness       0.35
template::set_values met2_rpersq          0.125
template::set_values met2_cpersqdist      16.9423E-6
template::set_values met2_edge_capacitance 37.759E-6
template::set_values via2_width           0.2        ;# via2.1a
template::set_values via2_spacing         0.2        ;# via2.2
template::set_values via2_enclosure_below {0.04 0.085} ;# via2.4, via2.5
template::set_values via2_enclosure_above {0.065 0.065} ;# m3.4
template::set_values via2_resistance      3.41
template::set_values met3_direction       HORIZONTAL
template::set_values met3_width           0.3        ;# m3.1
template::set_values met3_spacing         0.3        ;# m3.2
template::set_values met3_wide_spacing    {3 0.4}    ;# m3.3cd
template::set_values met3_area            0.24       ;# m3.6
template::set_values met3_thickness       0.8
template::set_values met3_rpersq          0.047
template::set_values met3_cpersqdist      12.3729E-6
template::set_values met3_edge_capacitance 40.989E-6
template::set_values via3_width           0.2        ;# via3.1
template::set_values via3_spacing         0.2        ;# via3.2
template::set_values via3_enclosure_below {0.06 0.09} ;# via3.4, via3.5
template::set_values via3_enclosure_above {0.065 0.065} ;# m4.3
template::set_values via3_resistance      3.41
template::set_values met4_direction       VERTICAL
template::set_values met4_width           0.3        ;# m4.1
template::set_values met4_spacing         0.3        ;# m4.2
template::set_values met4_wide_spacing    {3 0.4}    ;# m4.5ab
template::set_values met4_area            0.24       ;# m4.4a
template::set_values met4_thickness       0.8
template::set_values met4_rpersq          0.047
template::set_values met4_cpersqdist      8.41537E-6
template::set_values met4_edge_capacitance 36.676E-6
template::set_values via4_width           0.8        ;# via4.1
template::set_values via4_spacing         0.8        ;# via4.2
template::set_values via4_enclosure_below {0.19 0.19} ;# via4.4
template::set_values via4_enclosure_above {0.31 0.31} ;# m5.3
template::set_values via4_resistance      0.38
template::set_values met5_direction       HORIZONTAL
template::set_values met5_width           1.6        ;# m5.1
template::set_values met5_spacing         1.6        ;# m5.2
template::set_values met5_area            4.0        ;# m5.4
template::set_values met5_thickness       1.2
template::set_values met5_rpersq          0.0285
template::set_values met5_cpersqdist      6.32063E-6
template::set_values met5_edge_capacitance 38.851E-6

# Power rails: VGND centred on y = 0, VPWR on y = row_height, full cell width,
# on met1 with li1 under them (joined by mcon at every li1 x track).
template::set_values \
    rail_met1_width 0.48 \
    rail_li1_width  0.34

# Wells and implants at fixed y (pwell, which only carries the VNB label and
# the nfet bodies, stops below the pfets' own nwell margins), so that any two cells abut and a row flipped
# in Y shares a rail. Logic cells: nsdm from implant_low to implant_split,
# psdm from implant_split to implant_high. Taps carry their own implant bands
# (tap_*), placed so that a tap beside a logic cell keeps every implant
# spacing: tap_psdm_top <= implant_split - 0.38 and
# tap_nsdm_bottom >= implant_split + 0.38.
template::set_values \
    nwell_bottom        1.64 \
    nwell_top           3.52 \
    nwell_side_overhang 0.19 \
    pwell_top           1.40 \
    implant_low        -0.19 \
    implant_split       1.64 \
    implant_high        3.52 \
    tap_nsdm_band_top   0.24 \
    tap_psdm_bottom     0.24 \
    tap_psdm_top        1.26 \
    tap_nsdm_bottom     2.02 \
    tap_nsdm_top        3.14 \
    tap_psdm_band_bottom 3.14 \
    stdcell_areaid      81/4

# Devices (the specification, Requirements, item 1).
template::set_values \
    nfet_model      sky130_fd_pr__nfet_01v8 \
    pfet_model      sky130_fd_pr__pfet_01v8 \
    nfet_small_model sky130_fd_pr__special_nfet_01v8 \
    device_length   0.15 \
    nfet_min_width  0.36 \
    pfet_min_width  0.42

# A wide gate column (a strip entry marked !): imsac__inv_1's nfet and pfet
# widths. The output stage of a _1 cell drives as inv_1 does, so it takes
# them (the kit's sky130_fd_sc_hd__inv_1 and the output stage of its fa_1
# are 0.65/1.0 um); so do the inner stages that reports/sizing.md picks
# at 0.64/0.96.
template::set_values \
    wide_nfet_width 0.64 \
    wide_pfet_width 0.96

# Front-end rules that set the least width of a row of gate columns, as
# Magic's drc(full) style holds them (the kit's rule named beside each);
# flow/study/bound.tcl reads them for the area-optimal site count.
template::set_values poly_width           0.15       ;# poly.1a
template::set_values poly_spacing         0.21       ;# poly.2
template::set_values poly_gate_extension  0.13       ;# poly.8
template::set_values licon_width          0.17       ;# licon.1
template::set_values licon_gate_spacing   0.05       ;# licon.11, standard-cell gate
template::set_values diff_licon_enclosure 0.04       ;# licon.5a
template::set_values diff_spacing         0.27       ;# difftap.3

# NPC, which Magic generates round each poly contact (licon grown by the
# enclosure, gaps under the spacing bridged within a cell): a cell keeps it
# half the spacing from each edge of its boundary, so that two cells that
# abut in any orientation hold their NPC apart by the spacing.
template::set_values npc_licon_enclosure  0.1        ;# licon.15, the grow Magic writes NPC by
template::set_values npc_spacing          0.27       ;# npc.2

# Corners: name, model section of the kit's combined library, temperature
# (C), supply (V). The RC corner each one is timed with in the block.
template::set_values \
    corners         {tt_025C_1v80 ss_100C_1v60} \
    corner_tt_025C_1v80 {section tt temperature 25  supply 1.80 rc nom} \
    corner_ss_100C_1v60 {section ss temperature 100 supply 1.60 rc max} \
    rc_rules_nom    rules.openrcx.sky130A.nom.calibre \
    rc_rules_max    rules.openrcx.sky130A.max.calibre

# Characterization: NLDM index (input transition x output load), thresholds.
# Each index is a geometric series of 7 points, spaced as the kit's
# sky130_fd_sc_hd Liberty spaces its own, from the kit's smallest point to
# the sign-off limit below (max_transition, max_capacitance), each point
# rounded to 4 significant digits: transitions 0.01 x 150^(k/6) ns, loads
# 0.0005 x 200^(k/6) pF, k = 0..6 (char/index.tcl checks it).
template::set_values \
    char_input_transitions {0.01 0.02305 0.05313 0.1225 0.2823 0.6507 1.5} \
    char_output_loads      {0.0005 0.001209 0.002924 0.007071 0.0171 0.04135 0.1} \
    char_delay_threshold   50 \
    char_slew_low          20 \
    char_slew_high         80

# Characterization runs (char/deck.tcl, char::point_times): each index point
# (input transition s, load c) has its own times, and two runs, the input
# rising and the input falling, each from the DC operating point of its
# first state. The input ramp (full time s / 0.6) starts at char_lead_time;
# the run stops one window later. A window is char_window_time +
# char_window_per_ns x the ramp's full time + char_window_per_pf x c (ns):
# at every point at least 1.19 times the largest sum of half the ramp, the
# delay and 2.8 transitions (an exponential's settling from 50 % to 1 %)
# over the timing groups of the Liberty files committed before this rule
# (both corners, every cell). Each output must come within
# char_settled_fraction of the supply to its rail before its window ends,
# or the run fails, so a window too short fails. The largest time step is
# the largest power of two seconds not above char_step_time +
# min(char_step_per_ns x s, char_step_per_pf x c) (ns): fine wherever the
# input or an output switches fast, coarser where both are slow.
# Against runs at a quarter of each point's step (fa_mirror_1, related pin
# A, tt), its delays and transitions lie within 0.4 of the regeneration
# gate's limit (1 %, or 0.5 ps), internal energy within 1.6 %. At 2^-37 s
# (7.28 ps), the step once used at every point, the fastest transitions
# (9 to 35 ps) came out up to 0.8 ps long; at 2^-36 s (14.55 ps), by 3 to
# 4 ps.
template::set_values \
    char_lead_time         0.2 \
    char_window_time       1.2 \
    char_window_per_ns     0.8 \
    char_window_per_pf     70 \
    char_step_time         0.0035 \
    char_step_per_ns       0.1 \
    char_step_per_pf       0.86 \
    char_settled_fraction  0.01

# Sign-off values the block uses.
template::set_values \
    clock_name         vclk \
    clock_period       5.0 \
    io_delay           1.0 \
    input_transition   0.1 \
    output_load        0.005 \
    derate_early       0.95 \
    derate_late        1.05 \
    max_transition     1.5 \
    max_capacitance    0.1

# Verilog view: each specify delay is the Liberty's cell_rise / cell_fall
# entry at this index point (input transition, output load), which must be
# a point of the characterization index above: the points nearest 0.1 ns
# and 0.003 pF.
template::set_values \
    verilog_delay_transition 0.1225 \
    verilog_delay_load       0.002924

# Study table (make study): each variant's worst arc delay (D_cell), after
# extraction, at this input transition (ns) and these two output loads (pF),
# all points of the characterization index.
# The study's characterization steps at most study_time_step (ns; the
# largest power of two seconds not above it, 2^-39 s), where the library's
# per-point rule steps at up to 14.55 ps at 0.0171 pF: at that step the
# table lay up to 0.48 ps from the D_cell bench's 1 ps step, near the study
# check's limit, and two arcs 0.004 ps apart in the table came out in the
# other order; at 1.82 ps every D_cell lay within 0.05 ps of the bench.
template::set_values \
    study_input_transition 0.1225 \
    study_output_loads     {0.002924 0.0171} \
    study_time_step        0.00182
# The study's check (make study-check) holds each D_cell of the table, and
# each difference between two variants of one base, to the D_cell bench
# within study_check_abs_time (ns). The picks between variants of equal
# sites rest on 2.5 to 2.6 ps (tt, 0.0171 pF), and a check that is to decide
# a pick resting on 2 ps must resolve well under 2 ps: 0.5 ps is a fifth of
# the smallest of them. The table rounds to 0.1 ps; the bench agreed with it
# within 0.09 ps on each value and 0.1 ps on each difference.
template::set_values \
    study_check_abs_time   0.0005

# Sizing sweep of the adders' inner stages (make sizing, not part of CI;
# issue 14, item 4): at each point the carry stage's nfets take one of
# sizing_nfet_widths and the sum stage's nfets one of them (um), each
# stage's pfets sizing_pfet_ratio times its nfets; the output inverters
# take imsac__inv_1's widths, read from its CDL. The pick: the least
# D_cell x energy at sizing_pick_corner and the larger study load. The
# aims judged for each point: D_cell there at most sizing_dcell_ratio times
# the sky130hs cell's, energy at most sizing_energy_ratio times its.
template::set_values \
    sizing_nfet_widths  {0.42 0.52 0.64} \
    sizing_pfet_ratio   1.5 \
    sizing_pick_corner  tt_025C_1v80 \
    sizing_dcell_ratio  1.2 \
    sizing_energy_ratio 1.0

# Sensitivity flow (make sensitivity; the specification, Requirements,
# item 5): D_cell of each variant at the first corner, the study's input
# transition and larger load, each coupling capacitance cut by
# sensitivity_eta (the paper's 10 %). The session steps at most
# sensitivity_time_step (ns), as the study does.
template::set_values \
    sensitivity_corner           tt_025C_1v80 \
    sensitivity_input_transition 0.1225 \
    sensitivity_output_load      0.0171 \
    sensitivity_time_step        0.00182 \
    sensitivity_eta              0.1 \
    sensitivity_arc_margin       0.1 \
    sensitivity_screen_nets      7 \
    sensitivity_buckets_ps       {0.01 0.1 1} \
    sensitivity_top_pairs        10 \
    sensitivity_check_abs_ps     0.02 \
    sensitivity_check_rel_score  0.01

# Functional simulation of the extracted cells: every input vector is held
# for one period (inputs ramp in sim_input_transition), the output, loaded
# with sim_output_load, is read sim_settle_time after the vector starts.
# A high output must reach sim_high_fraction of the supply, a low one stay
# at or below sim_low_fraction of it.
template::set_values \
    sim_vector_period    5.0 \
    sim_settle_time      4.5 \
    sim_input_transition 0.1 \
    sim_output_load      0.005 \
    sim_time_step        0.005 \
    sim_high_fraction    0.9 \
    sim_low_fraction     0.1
# What the run was read back against its corner (flow/sim/probe.tcl): the
# drain current of an nfet and a pfet sim_probe_width wide, within
# sim_probe_rel of the corner's reference run; any two of the kit's model
# sections tt, ss, ff, sf and fs differ by 11 % or more in at least one of
# the two currents at 25 C, 1.80 V and at 100 C, 1.60 V (tt and fs the
# closest), 110 times the limit.
template::set_values \
    sim_probe_width      1.0 \
    sim_probe_rel        0.001

# Routed block (flow/block): inverter chains and two ripple-carry adders of
# block_adder_bits cells each (imsac__fa_mirror_1, imsac__fa_tg_1) fed by
# an imsac__ha_1, on a square die, taps placed
# by OpenROAD's tapcell, the power grid's met1 rails on the rows and met4
# straps. Tap distance and strap width, pitch and offset as the sky130hs
# platform's tapcell.tcl and pdn.tcl have them.
template::set_values \
    block_chains        4 \
    block_chain_length  10 \
    block_adder_bits    4 \
    block_die_size      70.0 \
    block_core_margin   5.0 \
    block_tap_distance  14.0 \
    block_strap_width   1.6 \
    block_strap_pitch   27.14 \
    block_strap_offset  13.57 \
    block_place_density 0.5 \
    block_route_bottom  met1 \
    block_route_top     met4

# Tolerances of the regeneration and re-simulation gates (the specification,
# Continuous integration) and of the kit's netgen set-up (read, not set, here).
template::set_values \
    regen_rel       0.01 \
    regen_abs_time  0.0005 \
    resim_rel       0.05 \
    resim_abs_time  0.002 \
    netgen_wl_tolerance 0.01
# A cell's area (Liberty area, the comparison table's area) against its
# GDS boundary, width x height (um2): the rounding of a 4-decimal figure.
template::set_values area_abs 0.0001

# Drive of a cell (make drive-check; issue 14, item 3): the drive
# resistance R of an arc's cell_rise or cell_fall is its slope over the two
# largest char_output_loads at the middle char_input_transitions (kOhm). A
# cell with drive suffix _N is to have R / R of drive_reference_cell (same
# edge, same corner) = N ^ drive_ratio_exponent (_1: 1, _2: 0.5), within
# drive_rel_tolerance of that on either side.
template::set_values \
    drive_reference_cell  inv_1 \
    drive_ratio_exponent  -1 \
    drive_rel_tolerance   0.15
# The drive check's independent simulation (make drive-sim-check) holds each
# arc's R in the committed Liberty to ngspice's within drive_sim_rel_tolerance
# of the Liberty's. It is to catch a factor of 2 and a rise taken for a fall:
# the least difference between an arc's rise and fall R in the Liberty
# files committed at e469d90 is 25 % of the rise (the adders' and ha_1's at
# ss, 11.5 and 8.6 kOhm; inv_1's 43 % at tt, 32 % at ss), and 0.1 is below
# half of it.
template::set_values \
    drive_sim_rel_tolerance 0.1

# Run from a shell: print one value.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh template.tcl KEY"
        exit 2
    }
    if {[catch {puts [template::get [lindex $argv 0]]} message]} {
        puts stderr $message
        exit 1
    }
}
