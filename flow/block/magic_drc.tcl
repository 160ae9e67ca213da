# Magic DRC, full style, on the block's merged GDS (flattened, so that every
# rule sees the whole context). Writes OUT/<top>.magic_drc.txt in the form
# flow/check/magic_drc.tcl reads.
# env: GDS (merged GDS), TOP (top cell), OUT (folder).
source [file join [file dirname [info script]] .. magic drc_report.tcl]
set out [file normalize $env(OUT)]
set gds [file normalize $env(GDS)]
file mkdir $out
cd $out
# Read only what the GDS holds: no kit views from the search path.
path search .
gds readonly true
# Magic reads a missing file, and loads a cell it does not hold, without an
# error (the cell comes up empty and clean): check both.
if {![file exists $gds]} {
    error "magic_drc.tcl: $gds missing"
}
gds read $gds
set top $env(TOP)
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    error "magic_drc.tcl: $gds holds no cell $top"
}
load $top
select top cell
drc_report $top
puts "imsac: done"
quit -noprompt
