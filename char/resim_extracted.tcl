# Read back what char/resim_extract.tcl had Magic extract, from the files
# Magic wrote, since Magic reports its extraction style and its extract
# do/no options only as printed text, and keeps its old style without an
# error when given an unknown one:
# - CELL.ext names the style it was extracted in: it must be
#   resim_extracted::style;
# - CELL.ext holds coupling capacitance ("cap" lines) and capacitance to
#   substrate (the node lines' capacitance);
# - CELL.spice holds the subcircuit CELL, with devices and capacitors,
#   at least one of them between two nets other than the substrate.
# Prints what it read, copies CELL.spice to OUT, or prints
# "FAIL resim extract CELL: ..." and exits 1.
#
# usage: tclsh char/resim_extracted.tcl CELL FOLDER OUT

package require fileutil
namespace eval resim_extracted {
    # The kit's nominal extraction style (Magic's sky130A tech, section
    # extract); the Magic script sets it and this file checks it.
    variable style ngspice()
}

proc resim_extracted::text {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    return [fileutil::cat $path]
}

proc resim_extracted::check {cell folder out} {
    variable style
    set ext_path [file join $folder $cell.ext]
    set spice_path [file join $folder $cell.spice]
    set ext [text $ext_path]
    set spice [text $spice_path]

    if {![regexp -line {^style\s+(\S+)\s*$} $ext -> held]} {
        error "$ext_path names no extraction style"
    }
    if {$held ne $style} {
        error "$ext_path was extracted in style '$held', not '$style'"
    }
    if {![regexp -line {^substrate\s+"([^"]+)"} $ext -> substrate]} {
        error "$ext_path names no substrate node"
    }
    set coupling_records [regexp -all -line {^cap\s+"[^"]+"\s+"[^"]+"\s+\S+\s*$} $ext]
    set substrate_aF 0.0
    foreach {-> node value} [regexp -all -inline -line {^node\s+"([^"]+)"\s+\S+\s+(\S+)\s} $ext] {
        if {![string is double -strict $value]} {
            error "$ext_path: node $node has capacitance '$value', not a number"
        }
        set substrate_aF [expr {$substrate_aF + $value}]
    }

    set subckt [regexp -inline -line "^\\.subckt\\s+[string map {. \\.} $cell]\\s.*\$" $spice]
    if {$subckt eq "" || ![regexp -line {^\.ends} $spice]} {
        error "$spice_path holds no subcircuit $cell"
    }
    set devices [regexp -all -line {^X\S*\s} $spice]
    set capacitors 0
    set coupling 0
    foreach {-> a b} [regexp -all -inline -line {^C\S*\s+(\S+)\s+(\S+)\s+\S+} $spice] {
        incr capacitors
        if {$a ne $substrate && $b ne $substrate} {
            incr coupling
        }
    }
    if {$devices == 0} {
        error "the netlist $spice_path holds no devices"
    }
    if {$capacitors == 0} {
        error "the netlist $spice_path holds no capacitors (no parasitic capacitance was extracted)"
    }
    if {$coupling_records == 0 || $coupling == 0} {
        error "no coupling capacitance was extracted: $coupling_records cap records in $ext_path, $coupling capacitors between nets other than the substrate $substrate in $spice_path"
    }
    if {$substrate_aF <= 0} {
        error "no capacitance to substrate was extracted: the node capacitances in $ext_path sum to $substrate_aF aF"
    }
    puts [format "resim extract %s: style %s, %d devices, %d capacitors (%d between nets other than the substrate %s); %d cap records and %.4g fF to substrate in %s" \
        $cell $held $devices $capacitors $coupling $substrate $coupling_records [expr {$substrate_aF / 1000.0}] [file tail $ext_path]]
    file mkdir [file dirname $out]
    file copy -force $spice_path $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh char/resim_extracted.tcl CELL FOLDER OUT"
        exit 2
    }
    lassign $argv cell folder out
    if {[catch {resim_extracted::check $cell $folder $out} message]} {
        puts "FAIL resim extract $cell: $message"
        exit 1
    }
}
