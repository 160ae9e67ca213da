# The template as the Markdown table the README states, one row per value in
# the order of tech/template.tcl.
# usage: tclsh template_table.tcl            print the table
#        tclsh template_table.tcl -check F   compare it with the table in F
#                                            (between the template markers)
source [file join [file dirname [info script]] .. tech template.tcl]

set table "| key | value |\n| --- | --- |\n"
foreach key [template::keys] {
    append table "| `$key` | `[template::get $key]` |\n"
}

if {[lindex $argv 0] ne "-check"} {
    puts -nonewline $table
    exit 0
}
set f [open [lindex $argv 1]]
set text [read $f]
close $f
if {![regexp {<!-- template: begin -->\n(.*)<!-- template: end -->} $text -> stated]} {
    puts "FAIL readme-template: no template table in [lindex $argv 1]"
    exit 1
}
set stated_rows [split [string trim $stated] \n]
set rows [split [string trim $table] \n]
set missed 0
foreach row $rows {
    if {$row ni $stated_rows} {
        puts "FAIL readme-template: the README lacks or differs from: $row"
        incr missed
    }
}
foreach row $stated_rows {
    if {$row ni $rows} {
        puts "FAIL readme-template: the README states what the template has not: $row"
        incr missed
    }
}
if {$missed} { exit 1 }
puts "PASS readme-template: [expr {[llength $rows] - 2}] values stated as the template has them"
