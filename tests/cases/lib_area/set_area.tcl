# Writes a Liberty file for tests/liberty_area.test.tcl: IN with the area
# line of one cell changed.
# usage: tclsh tests/cases/lib_area/set_area.tcl IN OUT CELL VALUE
# VALUE: the area to write, "none" (the line dropped) or "twice" (the line
# written two times); any other word is written as it stands.
package require fileutil
lassign $argv in out cell value
set text [fileutil::cat $in]
set pattern "(cell \\(\"[string map {. \\.} $cell]\"\\) \\{\\n)(\\s*area : \[^;\]*;\\n)"
if {![regexp -indices $pattern $text whole] || ![regexp $pattern $text -> head line]} {
    puts stderr "set_area: no area line of $cell in $in"
    exit 1
}
switch -- $value {
    none { set line "" }
    twice { set line "$line$line" }
    default { regsub {: [^;]*;} $line ": $value;" line }
}
set text [string replace $text {*}$whole "$head$line"]
file mkdir [file dirname $out]
fileutil::writeFile $out $text
