# Every cell keeps the template: `make template-check`.
# Planted layouts are patches in tests/cases/template_check/ applied to a
# copy; GDS missing, cut short or misnamed are made here under
# build/template/tests.

set tc_in build/template/tests
set tc_prepare "make -s gds && mkdir -p $tc_in"
set tc_inv build/gds/imsac__inv_1.gds
set tc_tap build/gds/imsac__tap.gds

# The gate on the real cells.
case template_check.gate {make template-check}

# Pin A's pad against the li1 track at x 0.24: one grid step off it on
# either side fails; its edge on the track passes (a crossing on a pin
# shape's edge counts as covered). inv_1 fails while the tap passes.
# The on-track cases keep make's exit status (pipefail): the gate failing
# on any other item fails them too.
foreach side {left right} {
    case template_check.pin_a.${side}_off -copy -patch template_check/pin_a_${side}_off.patch -expect fail \
        -match {FAIL template imsac__inv_1 pin A: its pin shapes .* cover no li1 track crossing.*ok template imsac__tap boundary} \
        {make template-check}
    case template_check.pin_a.${side}_on_track -copy -patch template_check/pin_a_${side}_on_track.patch \
        {set -o pipefail && make template-check | tee template_check.out &&
         grep -F 'ok template imsac__inv_1 pin A: covers 2 li1 track crossings, first (0.24, 1.295)' template_check.out}
}

# Output Y drawn without its pin label.
case template_check.pin_y_removed -copy -patch template_check/pin_y_removed.patch -expect fail \
    -match {FAIL template imsac__inv_1 pin Y: no li1 pin shape \(67/16\) under a label 67/5 of that name} \
    {make template-check}

# No areaid.standardc over the tap: the tap fails while inv_1 passes.
case template_check.tap_no_stdcell_areaid -copy -patch template_check/tap_no_stdcell_areaid.patch -expect fail \
    -match {ok template imsac__inv_1 areaid: .*FAIL template imsac__tap areaid: does not cover \[0,0.48\]x\[0,3.33\]} \
    {make template-check}

# Implant band edges moved one grid step up and down: the logic cell's
# nsdm top (implant_split) and the tap's psdm top (tap_psdm_top).
foreach {patch match} {
    nsdm_split_up     {FAIL template imsac__inv_1 nsdm: has shapes outside at \[0,1.44\]x\[1.64,1.645\].*ok template imsac__tap nsdm}
    nsdm_split_down   {FAIL template imsac__inv_1 nsdm: does not cover \[0,1.44\]x\[1.635,1.64\].*ok template imsac__tap nsdm}
    tap_psdm_top_up   {ok template imsac__inv_1 psdm.*FAIL template imsac__tap psdm: has shapes outside at \[0,0.48\]x\[1.26,1.265\]}
    tap_psdm_top_down {ok template imsac__inv_1 psdm.*FAIL template imsac__tap psdm: does not cover \[0,0.48\]x\[1.255,1.26\]}
} {
    case template_check.$patch -copy -patch template_check/$patch.patch -expect fail -match $match {make template-check}
}

# A physical cell that is not a tap has no implant bands in the template.
case template_check.tap_class_spacer -copy -patch template_check/tap_class_spacer.patch -expect fail \
    -match {FAIL template imsac__tap nsdm: the template has implant bands for logic cells and taps only} \
    {make template-check}

# nwell bottom moved one grid step up and down.
case template_check.nwell_bottom_up -copy -patch template_check/nwell_bottom_up.patch -expect fail \
    -match {FAIL template imsac__inv_1 nwell: does not cover \[-0.19,1.63\]x\[1.64,1.645\]} {make template-check}
case template_check.nwell_bottom_down -copy -patch template_check/nwell_bottom_down.patch -expect fail \
    -match {FAIL template imsac__inv_1 nwell: has shapes outside at \[-0.19,1.63\]x\[1.635,1.64\]} {make template-check}

# Rails one grid step narrower, on met1 and on li1.
case template_check.met1_rail_narrow -copy -patch template_check/met1_rail_narrow.patch -expect fail \
    -match {FAIL template imsac__inv_1 rail VGND met1: covers the full width from y -0.235 to 0.24, not -0.24 to 0.24} \
    {make template-check}
case template_check.li1_rail_narrow -copy -patch template_check/li1_rail_narrow.patch -expect fail \
    -match {FAIL template imsac__inv_1 rail VPWR li1: covers the full width from y 3.165 to 3.5, not 3.16 to 3.5} \
    {make template-check}

# GDS missing, cut short, holding another cell, named for no cell; no GDS at
# all; no Python.
case template_check.gds_missing -expect fail \
    -match {FAIL template imsac__inv_1 gds: GDS \S*missing/imsac__inv_1.gds is missing} \
    "$tc_prepare && make template-check TEMPLATE_GDS='$tc_tap $tc_in/missing/imsac__inv_1.gds'"
case template_check.gds_cut_short -expect fail \
    -match {FAIL template imsac__inv_1 gds: GDS \S*cut/imsac__inv_1.gds is unreadable} \
    "$tc_prepare && mkdir -p $tc_in/cut && head -c 2000 $tc_inv > $tc_in/cut/imsac__inv_1.gds &&\
     make template-check TEMPLATE_GDS='$tc_tap $tc_in/cut/imsac__inv_1.gds'"
case template_check.gds_other_cell -expect fail \
    -match {FAIL template imsac__inv_1 gds: GDS \S*other/imsac__inv_1.gds holds no cell named imsac__inv_1} \
    "$tc_prepare && mkdir -p $tc_in/other && cp $tc_tap $tc_in/other/imsac__inv_1.gds &&\
     make template-check TEMPLATE_GDS='$tc_in/other/imsac__inv_1.gds'"
case template_check.gds_misnamed -expect fail \
    -match {FAIL template imsac__buf_1.gds definition: \S*imsac__buf_1.gds is not imsac__<cell>.gds of a cell under cells/} \
    "$tc_prepare && cp $tc_inv $tc_in/imsac__buf_1.gds && make template-check TEMPLATE_GDS='$tc_in/imsac__buf_1.gds'"
case template_check.nothing_judged -expect fail -match {FAIL template: nothing was judged} \
    "make template-check TEMPLATE_GDS="
case template_check.no_python -expect fail -match {FAIL template: PYTHON_EXE is not set} \
    "make template-check PYTHON_EXE="
