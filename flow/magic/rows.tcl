# Place cells in the two contexts every cell is signed off in, write their
# GDS, and run Magic's full DRC on a flattened copy of each.
#   <cell>__between_taps  tap | cell | tap
#   <cell>__array         tap | cell | cell mirrored in X | cell | tap, and the
#                         same row flipped in Y below it, sharing VGND
# env: CELL (folder name), GDS_DIR (folder holding imsac__*.gds), OUT.
source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] drc_report.tcl]
source [file join [file dirname [info script]] read_gds.tcl]

set name imsac__$env(CELL)
set out [file normalize $env(OUT)]
set gds_dir [file normalize $env(GDS_DIR)]
file mkdir $out
cd $out
# Each cell is written out exactly as its GDS has it. Only the cell and the
# tap are read, so that make rebuilds a row for these two GDS alone.
read_gds [lsort -unique [list [file join $gds_dir $name.gds] [file join $gds_dir imsac__tap.gds]]] true
set site [template::get site_width]

proc width_of {cell} {
    require_cell $cell
    load $cell
    select top cell
    return [expr {[lindex [property FIXED_BBOX] 2] * [template::get grid]}]
}

# Place cells left to right from x = 0; orientation per cell (N, FN, S, FS
# in LEF terms: FN mirrors in X, S flips in Y about y = 0).
proc place_row {cells} {
    set x 0.0
    foreach {cell orientation} $cells {
        set width [width_of $cell]
        switch $orientation {
            N  { set ref [list ${x}um 0]; set transform {} }
            FN { set ref [list [expr {$x + $width}]um 0]; set transform h }
            S  { set ref [list ${x}um 0]; set transform v }
            FS { set ref [list [expr {$x + $width}]um 0]; set transform 180 }
        }
        lappend placements $cell $ref $transform
        set x [expr {$x + $width}]
    }
    return $placements
}

proc build {top rows} {
    set placements {}
    foreach row $rows {
        lappend placements {*}[place_row $row]
    }
    load $top -silent
    foreach {cell ref transform} $placements {
        box 0 0 0 0
        getcell $cell child 0 0 parent {*}$ref {*}$transform
    }
    select top cell
    gds write $top.gds

    # No cell is judged alone: a lone cell lacks its taps.
    drc_report $top
}

build ${name}__between_taps [list [list imsac__tap N $name N imsac__tap N]]
build ${name}__array [list \
    [list imsac__tap N $name N $name FN $name N imsac__tap N] \
    [list imsac__tap S $name S $name FS $name S imsac__tap S]]

puts "imsac: done"
quit -noprompt
