# The Liberty area gate (make lib-area): each cell's area in each committed
# Liberty file against its GDS boundary on prBoundary (235/4), read with
# KLayout; limit area_abs (template), 0.0001 um2.
# Planted Liberty files are the committed ones with one area line changed
# (tests/cases/lib_area/set_area.tcl), written under build/tests/lib_area/.
set area_cases tests/cases/lib_area
set area_scratch build/tests/lib_area
set area_tt tt_025C_1v80
set area_ss ss_100C_1v60
set area_cells [lmap c [exec tclsh flow/cells.tcl library] {string cat imsac__ $c}]

case gate.lib_area {make lib-area}

# The case c-lib-area (tests/fixtures/c-lib-area, from the shared cases):
# fa_mirror_1 at tt written with the 2.72 um row (20.8896 um2), ha_1 at ss
# written twice its area (31.968 um2); every other cell and corner passes.
case fixture.c_lib_area -expect fail \
    -match "FAIL lib-area $area_tt imsac__fa_mirror_1: Liberty 20.8896 um2, boundary 7.6800 x 3.3300 = 25.5744 um2.*FAIL lib-area $area_ss imsac__ha_1: Liberty 31.968 um2, boundary 4.8000 x 3.3300 = 15.9840 um2.*FAIL lib-area: 2 misses over 10" \
    {make lib-area COMMITTED_LIB=tests/fixtures/c-lib-area}
case fixture.c_lib_area.others_pass \
    "make lib-area COMMITTED_LIB=tests/fixtures/c-lib-area > $area_scratch.c_lib_area.out;
     test \$(grep -c '^PASS lib-area ' $area_scratch.c_lib_area.out) -eq 8"

# The gate's check on the committed files with one cell's area at one corner
# set to VALUE; the other corner's file as committed.
proc area_command {name corner cell value} {
    global area_cases area_scratch area_tt area_ss
    set dir $area_scratch/$name
    set command "rm -rf $dir && mkdir -p $dir && cp lib/imsac__$area_tt.lib lib/imsac__$area_ss.lib $dir/"
    append command " && tclsh $area_cases/set_area.tcl lib/imsac__$corner.lib $dir/imsac__$corner.lib $cell $value"
    append command " && make lib-area COMMITTED_LIB=$dir"
    return $command
}

# Just past and just inside the limit on each side, one cell at one corner
# (the rest as committed): inv_1 (4.7952 um2) at tt, the tap (1.5984 um2)
# at ss.
foreach {corner cell area} [list $area_tt imsac__inv_1 4.7952 $area_ss imsac__tap 1.5984] {
    foreach {side past inside} {above 0.00011 0.00009 below -0.00011 -0.00009} {
        set value [format %.5f [expr {$area + $past}]]
        case limit.lib_area.$corner.$side -expect fail \
            -match "FAIL lib-area $corner $cell: Liberty $value um2, .*difference 0.000110 > limit 0.0001 um2.*FAIL lib-area: 1 misses over 10" \
            [area_command $corner.$side $corner $cell $value]
        case limit.lib_area.$corner.${side}_inside \
            [area_command $corner.${side}_inside $corner $cell [format %.5f [expr {$area + $inside}]]]
    }
}

# Damaged inputs.
foreach {name value message} {
    no_area    none  {not one numeric area in .*: ''}
    two_areas  twice {not one numeric area in .*: '15.984', '15.984'}
    garbled    big   {not one numeric area in .*: 'big'}
} {
    case input.lib_area.$name -expect fail -match "FAIL lib-area $area_ss imsac__ha_1: $message" \
        [area_command $name $area_ss imsac__ha_1 $value]
}
# A cell renamed: the library's tap is missing and a cell that is not the
# library's is there.
case input.lib_area.cell_renamed -expect fail \
    -match "FAIL lib-area $area_tt imsac__nokit_tap: .* holds a cell that is not the library's.*FAIL lib-area $area_tt imsac__tap: no cell imsac__tap in" \
    "mkdir -p $area_scratch/renamed && cp lib/imsac__$area_ss.lib $area_scratch/renamed/ &&
     sed 's/cell (\"imsac__tap\")/cell (\"imsac__nokit_tap\")/' lib/imsac__$area_tt.lib > $area_scratch/renamed/imsac__$area_tt.lib &&
     make lib-area COMMITTED_LIB=$area_scratch/renamed"
case input.lib_area.liberty_missing -expect fail -match "FAIL lib-area $area_tt: .*no_such.lib: no such file" \
    "tclsh flow/check/liberty_area.tcl \"$area_cells\" build/lib-area $area_tt=$area_scratch/no_such.lib $area_ss=lib/imsac__$area_ss.lib"
case input.lib_area.liberty_garbled -expect fail -match "FAIL lib-area $area_tt: .*line" \
    "mkdir -p $area_scratch && head -c 3000 lib/imsac__$area_tt.lib > $area_scratch/cut.lib &&
     tclsh flow/check/liberty_area.tcl \"$area_cells\" build/lib-area $area_tt=$area_scratch/cut.lib $area_ss=lib/imsac__$area_ss.lib"
case input.lib_area.corner_not_given -expect fail -match "FAIL lib-area $area_ss: no Liberty file given" \
    "tclsh flow/check/liberty_area.tcl \"$area_cells\" build/lib-area $area_tt=lib/imsac__$area_tt.lib"
case input.lib_area.boundary_missing -expect fail -match "FAIL lib-area imsac__inv_1: boundary $area_scratch/no_boundaries/imsac__inv_1.txt is missing" \
    "tclsh flow/check/liberty_area.tcl \"$area_cells\" $area_scratch/no_boundaries $area_tt=lib/imsac__$area_tt.lib $area_ss=lib/imsac__$area_ss.lib"
case input.lib_area.boundary_garbled -expect fail -match "FAIL lib-area imsac__inv_1: .* holds not one line 'boundary imsac__inv_1 WIDTH HEIGHT'.*FAIL lib-area: 1 misses" \
    "mkdir -p $area_scratch/garbled && cp build/lib-area/*.txt $area_scratch/garbled/ && echo 'boundary imsac__inv_1 1.44' > $area_scratch/garbled/imsac__inv_1.txt &&
     tclsh flow/check/liberty_area.tcl \"$area_cells\" $area_scratch/garbled $area_tt=lib/imsac__$area_tt.lib $area_ss=lib/imsac__$area_ss.lib"
# The boundary reader on a GDS without prBoundary (the inverter's GDS with
# 235/4 cleared by KLayout) and on a GDS cut short.
case input.lib_area.gds_no_boundary -expect fail -match {FAIL lib-area boundary imsac__inv_1: no 235/4 shape in} \
    "mkdir -p $area_scratch && \$PYTHON_EXE -c \"import klayout.db as db; l = db.Layout(); l.read('build/gds/imsac__inv_1.gds'); l.clear_layer(l.find_layer(235, 4)); l.write('$area_scratch/inv_1_no_boundary.gds')\" &&
     \$PYTHON_EXE flow/check/boundary.py lib-area 235/4 $area_scratch/inv_1_no_boundary.gds imsac__inv_1"
case input.lib_area.gds_cut -expect fail -match {FAIL lib-area boundary imsac__inv_1: cannot read} \
    "mkdir -p $area_scratch && head -c 2000 build/gds/imsac__inv_1.gds > $area_scratch/inv_1_cut.gds &&
     \$PYTHON_EXE flow/check/boundary.py lib-area 235/4 $area_scratch/inv_1_cut.gds imsac__inv_1"

# The Liberty writer damaged in a copy: lib/ written again from the same
# characterization data (make library-lib merges only), then judged (two
# makes: lib-area does not wait for library-lib's copy into lib/).
case fault.lib_area.row_height_272 -copy -patch lib_area/row_height_272.patch -expect fail \
    -match "FAIL lib-area $area_tt imsac__fa_mirror_1: Liberty 20.8896 um2.*FAIL lib-area $area_ss imsac__tap: Liberty 1.3056 um2.*FAIL lib-area: 10 misses over 10" \
    {make library-lib && make lib-area}
case fault.lib_area.area_doubled -copy -patch lib_area/area_doubled.patch -expect fail \
    -match "FAIL lib-area $area_tt imsac__fa_mirror_1: Liberty 51.1488 um2.*FAIL lib-area: 10 misses over 10" \
    {make library-lib && make lib-area}
