# Build one cell from its layout procedure; write its GDS.
# env: CELL (folder name under cells/), OUT (output folder).
# The procedure is layout_<folder> from cells/<folder>/layout.tcl, where
# <folder> is the cell's `layout` (itself, or the variant a library cell is
# drawn as); it takes the name of the cell to draw.
source [file join [file dirname [info script]] cell.tcl]

set name $env(CELL)
file mkdir $env(OUT)
cd $env(OUT)
set layout [dict get [cells::read $name] layout]
source [file join $cells::root cells $layout layout.tcl]
layout_$layout $name
gds write imsac__$name.gds
puts "imsac: done"
quit -noprompt
