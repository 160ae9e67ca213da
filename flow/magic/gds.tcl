# Build one cell from its layout procedure; write its GDS.
# env: CELL (folder name under cells/), OUT (output folder).
source [file join [file dirname [info script]] cell.tcl]

set name $env(CELL)
file mkdir $env(OUT)
cd $env(OUT)
source [file join $cells::root cells $name layout.tcl]
layout_$name
gds write imsac__$name.gds
puts "imsac: done"
quit -noprompt
