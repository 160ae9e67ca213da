# Print what the LEF gate compares with, tab-separated, for pins.py:
#   template <key> <value>
#   cell <name> <sites> <class> <ports, space-separated>
# usage: tclsh facts.tcl FOLDER...
source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. cells.tcl]

foreach key {site_name site_width row_height cell_symmetry} {
    puts [join [list template $key [template::get $key]] \t]
}
foreach folder $argv {
    set cell [cells::read $folder]
    puts [join [list cell [dict get $cell name] [dict get $cell sites] \
        [dict get $cell class] [join [dict get $cell ports] " "]] \t]
}
