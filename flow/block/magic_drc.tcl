# Magic DRC, full style, on the block's merged GDS (flattened, so that every
# rule sees the whole context). Writes OUT/<top>.magic_drc.txt in the form
# flow/check/magic_drc.tcl reads.
# env: GDS (merged GDS), TOP (top cell), OUT (folder).
source [file join [file dirname [info script]] .. magic drc_report.tcl]
source [file join [file dirname [info script]] .. magic read_gds.tcl]
set out [file normalize $env(OUT)]
set gds [file normalize $env(GDS)]
set top $env(TOP)
file mkdir $out
cd $out
read_gds [list $gds] true
require_cell $top
load $top
select top cell
drc_report $top
puts "imsac: done"
quit -noprompt
