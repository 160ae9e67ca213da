# Technology LEF for OpenROAD, made at run time: the sky130hs platform's
# technology LEF, read where it lies, with the library's SITE (size from the
# template) and the well layers nwell and pwell as MASTERSLICE layers (without
# them OpenROAD drops the cells' body pin shapes as on an undefined layer).
# usage: tclsh tech_lef.tcl PLATFORM_TLEF OUT
source [file join [file dirname [info script]] .. .. tech template.tcl]

lassign $argv source out
if {![file exists $source]} {
    puts stderr "tech_lef.tcl: platform technology LEF $source missing"
    exit 1
}
set f [open $source]
set text [read $f]
close $f

# Everything is inserted before the first layer, the platform's li1.
set first [regexp -all -indices -inline -line {^LAYER li1$} $text]
if {[llength $first] != 1} {
    puts stderr "tech_lef.tcl: $source does not define LAYER li1 exactly once"
    exit 1
}
foreach layer {nwell pwell} {
    if {[regexp -line "^LAYER $layer\$" $text]} {
        puts stderr "tech_lef.tcl: $source already defines LAYER $layer"
        exit 1
    }
}
set site [template::get site_name]
if {[regexp -line "^SITE $site\$" $text]} {
    puts stderr "tech_lef.tcl: $source already defines SITE $site"
    exit 1
}
set insert [format "SITE %s\n  SYMMETRY %s ;\n  CLASS CORE ;\n  SIZE %.3f BY %.3f ;\nEND %s\n\n" \
    $site [template::get site_symmetry] [template::get site_width] [template::get row_height] $site]
foreach layer {nwell pwell} {
    append insert "LAYER $layer\n  TYPE MASTERSLICE ;\nEND $layer\n\n"
}
set at [lindex $first 0 0]
file mkdir [file dirname $out]
set f [open $out w]
puts -nonewline $f "[string range $text 0 [expr {$at - 1}]]$insert[string range $text $at end]"
close $f
