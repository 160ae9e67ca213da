# Reads a boundary file that flow/check/boundary.py wrote: one line
# "boundary CELL WIDTH HEIGHT" (um). Used by the comparison check and the
# Liberty area gate.
# boundary::size PATH CELL -> {WIDTH HEIGHT}; an error if the file is
# missing or holds anything else.
package require fileutil
namespace eval boundary {}

proc boundary::size {path cell} {
    if {![file exists $path]} {
        error "boundary $path is missing"
    }
    set text [fileutil::cat $path]
    if {![regexp "^boundary [string map {. \\.} $cell] (\\S+) (\\S+)\\s*\$" $text -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "$path holds not one line 'boundary $cell WIDTH HEIGHT': '[string trim $text]'"
    }
    return [list $width $height]
}
