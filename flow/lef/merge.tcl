# Join the per-cell LEF files that Magic wrote into one library LEF: the
# header of the first file, each file's MACRO block in the order given, and
# one END LIBRARY. Each file must hold exactly one MACRO, named after it.
# usage: tclsh merge.tcl OUT CELL_LEF...
set out [lindex $argv 0]
set header ""
set macros ""
foreach path [lrange $argv 1 end] {
    set f [open $path]
    set text [read $f]
    close $f
    set name [file rootname [file tail $path]]
    set start [string first "\nMACRO " $text]
    set end [string last "\nEND LIBRARY\n" $text]
    if {$start < 0 || $end < $start || [string trim [string range $text $end end]] ne "END LIBRARY"} {
        puts stderr "merge.tcl: $path is not MACRO blocks and END LIBRARY as Magic writes them"
        exit 1
    }
    set head [string range $text 0 $start]
    set macro [string range $text [expr {$start + 1}] $end]
    if {[regexp -all {(?n)^MACRO } $macro] != 1 || ![string match "MACRO $name\n*\nEND $name\n" $macro]} {
        puts stderr "merge.tcl: $path does not hold exactly one MACRO $name"
        exit 1
    }
    if {$header eq ""} {
        set header $head
    } elseif {$head ne $header} {
        puts stderr "merge.tcl: $path has a header unlike the first file's"
        exit 1
    }
    append macros $macro
}
set f [open $out w]
fconfigure $f -translation lf
puts -nonewline $f "$header${macros}END LIBRARY\n"
close $f
