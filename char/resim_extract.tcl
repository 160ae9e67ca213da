# The re-simulation gate's own extraction of a cell's GDS (Magic), apart
# from the characterizer's (flow/magic/extract.tcl): flat, with parasitic
# capacitance to substrate and coupling capacitance between nets kept, every
# capacitor written (cthresh 0).
# env: GDS (file), TOP (cell), OUT (folder; gets TOP.ext and TOP.spice).
# Magic does not return the extraction style or the extract do/no options
# (it prints them; capacitance and coupling are on by default, and an
# unknown style leaves the old one in place without an error), so
# char/resim_extracted.tcl reads what was extracted back from TOP.ext and
# TOP.spice; the ext2spice settings, which Magic does return, are read back
# here.
source [file join [file dirname [info script]] .. flow magic read_gds.tcl]
source [file join [file dirname [info script]] resim_extracted.tcl]
set out [file normalize $env(OUT)]
set gds [file normalize $env(GDS)]
file mkdir $out
cd $out
read_gds [list $gds]
require_cell $env(TOP)
load $env(TOP)
select top cell
# ext2spice joins nets that carry labels of one name: a cut between two
# contacts labelled alike would vanish. Disconnected nets of one label name
# get unique names (abar, abar_uq0) instead, the top cell's ports too: a
# port in two pieces joined only by its label becomes two ports (CIN and
# CIN_uq0), which the cell's subcircuit line does not hold. (`notopports`
# would leave the top cell's port labels alone, and ext2spice join them.)
extract unique all
extract style $resim_extracted::style
extract do capacitance
extract do coupling
extract all
set settings {hierarchy off cthresh 0 {subcircuit top} on format ngspice}
foreach {option value} $settings {
    ext2spice {*}$option $value
}
foreach {option value} $settings {
    set held [ext2spice {*}$option]
    if {$held ne $value && !([string is double -strict $held] && $held == $value)} {
        error "resim extract $env(TOP): ext2spice $option is '$held', not '$value'"
    }
}
ext2spice -o $env(TOP).spice
puts "imsac: done"
quit -noprompt
