# Input vectors of a cell: every value of its inputs, as bit strings in the
# order of the cell's inputs (the first input is the leftmost bit), counting
# up from all zeros.
namespace eval vectors {}

proc vectors::all {count} {
    set result {}
    for {set value 0} {$value < (1 << $count)} {incr value} {
        if {$count == 0} {
            lappend result ""
        } else {
            lappend result [format %0${count}b $value]
        }
    }
    return $result
}

# A vector as written in result files: its bits, or "-" for a cell without
# inputs. (Not through expr, which reads "010" as the octal number 8.)
proc vectors::name {bits} {
    if {$bits eq ""} {
        return "-"
    }
    return $bits
}
