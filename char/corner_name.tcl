# The conditions of a corner read from its name alone, as the kit names its
# corners (the files in $PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lib):
# PROCESS_TEMPERATUREC_SUPPLY, e.g. tt_025C_1v80 (models tt, 25 C, 1.80 V),
# ss_n40C_1v60 (an n for minus: -40 C). The re-simulation gate reads a
# corner only from here, never from the template's corner entries, so that
# a wrong entry there cannot reach both the characterizer and its check.
#
# corner_name::parse NAME -> dict process, temperature (C), supply (V);
#   error unless NAME parses and the kit's combined model library
#   ($PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice) has a section
#   named PROCESS.
# corner_name::models -> the path of that library.

package require fileutil
namespace eval corner_name {}

proc corner_name::models {} {
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    return [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
}

# Sections of the combined library: its ".lib NAME" lines (a ".lib FILE
# NAME" line includes another file's section and defines none).
proc corner_name::sections {} {
    set path [models]
    if {![file exists $path]} {
        error "the kit's combined model library $path is missing"
    }
    set text [fileutil::cat $path]
    set sections {}
    foreach {-> section} [regexp -all -inline -line {^\s*\.lib\s+(\S+)\s*$} $text] {
        lappend sections [string tolower $section]
    }
    return $sections
}

proc corner_name::parse {name} {
    if {![regexp {^([a-z]+)_(n?)([0-9]+)C_([0-9]+)v([0-9]+)$} $name -> process minus degrees volts fraction]} {
        error "corner name '$name' does not parse as the kit names corners (PROCESS_TEMPERATUREC_SUPPLY, e.g. tt_025C_1v80, ss_n40C_1v60)"
    }
    set temperature [scan $degrees %d]
    if {$minus eq "n"} {
        set temperature [expr {-$temperature}]
    }
    set supply [expr {double("[scan $volts %d].$fraction")}]
    if {$process ni [sections]} {
        error "corner $name: model section '$process' is not in the kit's combined library [models]"
    }
    return [dict create process $process temperature $temperature supply $supply]
}
