# imsac characterizer, the library's Liberty file of one corner: the data of
# each logic cell (char/characterize.tcl, one make target per cell and
# corner) merged, and each physical cell written as such.
#
# usage: tclsh char/merge.tcl ?-transitions NS? ?-loads PF? ?-step NS? CORNER DATA_DIR LIB CELL...
#   DATA_DIR  holds <cell>/cell.data for each logic cell among CELL...
#   LIB       gets the Liberty file, the cells in the order given
#   -transitions, -loads  the index the data were measured on (the study's)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char deck.tcl]
source [file join $root char write_liberty.tcl]

proc char::merge_main {argv} {
    set usage "usage: tclsh char/merge.tcl ?-transitions NS? ?-loads PF? ?-step NS? CORNER DATA_DIR LIB CELL..."
    set argv [options $argv 4 $usage partial]
    set liberty_writer::partial_index $partial
    set names [lassign $argv corner data_dir path]
    set index [list [template::get char_input_transitions] [template::get char_output_loads]]
    set data [dict create]
    foreach name $names {
        if {[catch {cells::read $name} cell]} {
            fail $cell
        }
        if {[llength [dict get $cell outputs]] == 0} continue
        set file [file join $data_dir $name cell.data]
        if {![file exists $file]} {
            fail "$corner: no data $file for imsac__$name"
        }
        set f [open $file]
        set cell_data [read $f]
        close $f
        if {[catch {dict get $cell_data index} measured] || $measured ne $index} {
            fail "$corner: $file holds no data of the index $index"
        }
        dict set data $name $cell_data
    }
    file mkdir [file dirname $path]
    liberty_writer::write $path $corner $data $names
    puts "char: wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    char::merge_main $argv
}
