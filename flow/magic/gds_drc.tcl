# Magic DRC, full style, on the top cell of a GDS that KLayout wrote (the
# block's merged GDS, a row of cells), flattened, so that every rule sees the
# whole context. Writes OUT/<top>.magic_drc.txt in the form
# flow/check/magic_drc.tcl reads.
# env: GDS (the GDS file), TOP (top cell), OUT (folder).
source [file join [file dirname [info script]] drc_report.tcl]
source [file join [file dirname [info script]] read_gds.tcl]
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
