# A small Liberty reader for the library's own files (used by the
# regeneration gate, the re-simulation gate, worst-arc and the Verilog
# writer). It reads groups `name (args) { ... }`, simple attributes
# `name : value ;`, complex attributes `name (args) ;`, /* comments */ and
# backslash line continuations, and fails with the line number on anything
# else.
#
# liberty::read PATH (liberty::parse PATH TEXT) -> the top group as a dict:
#   name, args, line, and
#   items: a list of statements in file order, each a dict with kind
#   (group|simple|complex), name, line, and args (group, complex),
#   value (simple) or items (group).
# liberty::flatten GROUP -> ordered dict: path -> {kind words}, one entry per
#   attribute, where a path names each enclosing group (see group_key).

namespace eval liberty {}

proc liberty::read {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set f [open $path]
    set text [::read $f]
    close $f
    return [parse $path $text]
}

# The same from TEXT; PATH names it in messages.
proc liberty::parse {path text} {
    set tokens [tokenize $path $text]
    set position 0
    set top [statement $path $tokens position]
    if {[dict get $top kind] ne "group" || [dict get $top name] ne "library"} {
        error "$path line [dict get $top line]: the file must hold one library group"
    }
    if {$position < [llength $tokens]} {
        error "$path line [lindex $tokens $position 2]: text after the library group"
    }
    return $top
}

# Tokens {type text line}: type word, string or one of ( ) { } : ; ,
proc liberty::tokenize {path text} {
    set tokens {}
    set line 1
    set i 0
    set length [string length $text]
    while {$i < $length} {
        set rest [string range $text $i end]
        if {[regexp {^[ \t\r\n]+} $rest match]} {
            # whitespace
        } elseif {[regexp {^\\[ \t]*\r?\n} $rest match]} {
            # line continuation
        } elseif {[regexp {^/\*.*?\*/} $rest match]} {
            # comment
        } elseif {[regexp {^"([^"\\\n]|\\\r?\n)*"} $rest match]} {
            set body [regsub -all {\\\r?\n} [string range $match 1 end-1] " "]
            lappend tokens [list string $body $line]
        } elseif {[regexp {^[(){}:;,]} $rest match]} {
            lappend tokens [list $match $match $line]
        } elseif {[regexp {^[A-Za-z0-9_.+\-!]+} $rest match]} {
            lappend tokens [list word $match $line]
        } else {
            error "$path line $line: cannot parse '[lindex [split $rest \n] 0]'"
        }
        incr line [regexp -all \n $match]
        incr i [string length $match]
    }
    return $tokens
}

proc liberty::expect {path tokens positionVar types} {
    upvar $positionVar position
    if {$position >= [llength $tokens]} {
        set last [lindex $tokens end 2]
        error "$path line $last: file ends where [join $types { or }] is expected"
    }
    lassign [lindex $tokens $position] type text line
    if {$type ni $types} {
        error "$path line $line: cannot parse at '$text' ([join $types { or }] expected)"
    }
    incr position
    return [list $type $text $line]
}

proc liberty::statement {path tokens positionVar} {
    upvar $positionVar position
    lassign [expect $path $tokens position word] -> name line
    lassign [expect $path $tokens position {: (}] type
    if {$type eq ":"} {
        lassign [expect $path $tokens position {word string}] -> value
        expect $path $tokens position ";"
        return [dict create kind simple name $name line $line value $value]
    }
    set args {}
    if {[lindex $tokens $position 0] ne ")"} {
        while 1 {
            lassign [expect $path $tokens position {word string}] -> arg
            lappend args $arg
            lassign [expect $path $tokens position {, )}] type
            if {$type eq ")"} break
        }
    } else {
        incr position
    }
    lassign [expect $path $tokens position {; \{}] type
    if {$type eq ";"} {
        return [dict create kind complex name $name line $line args $args]
    }
    set items {}
    while {[lindex $tokens $position 0] ne "\}"} {
        if {$position >= [llength $tokens]} {
            error "$path line $line: group $name is not closed"
        }
        lappend items [statement $path $tokens position]
    }
    incr position
    return [dict create kind group name $name line $line args $args items $items]
}

# Key of a group among its siblings: name(args); a group without arguments
# (timing, internal_power, leakage_power) is told apart by its related_pin,
# timing_sense and when attributes (a non-unate output has two timing
# groups per related pin, one of each sense).
proc liberty::group_key {group} {
    set args [dict get $group args]
    if {[llength $args] > 0} {
        return "[dict get $group name]([join $args ,])"
    }
    set marks {}
    foreach item [dict get $group items] {
        if {[dict get $item kind] eq "simple" && [dict get $item name] in {related_pin timing_sense when}} {
            lappend marks "[dict get $item name]=[dict get $item value]"
        }
    }
    if {[llength $marks] > 0} {
        return "[dict get $group name]\[[join $marks ,]\]"
    }
    return "[dict get $group name]()"
}

# Words of a value or argument list: strings are split at commas and blanks
# ("0.1, 0.2" -> 0.1 0.2).
proc liberty::words {values} {
    set words {}
    foreach value $values {
        foreach word [split [string map {, " "} $value]] {
            if {$word ne ""} { lappend words $word }
        }
    }
    return $words
}

proc liberty::flatten {group {prefix ""}} {
    set entries [dict create]
    set path "$prefix[group_key $group]"
    foreach item [dict get $group items] {
        set name [dict get $item name]
        switch -- [dict get $item kind] {
            group {
                set child [flatten $item "$path/"]
                dict for {key value} $child {
                    if {[dict exists $entries $key]} {
                        error "line [dict get $item line]: $key is written twice"
                    }
                    dict set entries $key $value
                }
                continue
            }
            simple {
                set key "$path/$name"
                set value [list simple [words [list [dict get $item value]]]]
            }
            complex {
                # A complex attribute written more than once in a group
                # (voltage_map) is told apart by its first argument.
                set args [dict get $item args]
                set repeated 0
                foreach other [dict get $group items] {
                    if {$other ne $item && [dict get $other kind] eq "complex" && [dict get $other name] eq $name} {
                        set repeated 1
                    }
                }
                if {$repeated} {
                    set key "$path/${name}([lindex $args 0])"
                    set args [lrange $args 1 end]
                } else {
                    set key "$path/$name"
                }
                set value [list complex [words $args]]
            }
        }
        if {[dict exists $entries $key]} {
            error "line [dict get $item line]: $key is written twice"
        }
        dict set entries $key $value
    }
    return $entries
}

# The items of a group with the given name (and first argument, if given).
proc liberty::groups {group name {arg *}} {
    set found {}
    foreach item [dict get $group items] {
        if {[dict get $item kind] eq "group" && [dict get $item name] eq $name
                && [string match $arg [lindex [dict get $item args] 0]]} {
            lappend found $item
        }
    }
    return $found
}

# Every cell_rise and cell_fall table of a cell group, as dicts: pin,
# related (related_pin), sense (timing_sense), name (cell_rise|cell_fall),
# group (the table group) and table (liberty::table of it).
proc liberty::delay_tables {cell} {
    set tables {}
    foreach pin [groups $cell pin] {
        foreach timing [groups $pin timing] {
            set related [attribute $timing related_pin]
            set sense [attribute $timing timing_sense]
            foreach name {cell_rise cell_fall} {
                foreach group [groups $timing $name] {
                    lappend tables [dict create pin [lindex [dict get $pin args] 0] related $related \
                        sense $sense name $name group $group table [table $group]]
                }
            }
        }
    }
    return $tables
}

# The one group with the given name and first argument; error if there
# is none or more than one.
proc liberty::group {group name arg} {
    set found [groups $group $name $arg]
    if {[llength $found] != 1} {
        error "[group_key $group] (line [dict get $group line]) has [llength $found] groups $name\($arg), expected one"
    }
    return [lindex $found 0]
}

# The first statement of a group with the given kind and name, or "".
proc liberty::find {group kind name} {
    foreach item [dict get $group items] {
        if {[dict get $item kind] eq $kind && [dict get $item name] eq $name} {
            return $item
        }
    }
    return ""
}

# The value of a simple attribute of a group, or the default if one is
# given; error if it is missing.
proc liberty::attribute {group name args} {
    set item [find $group simple $name]
    if {$item ne ""} {
        return [dict get $item value]
    }
    if {[llength $args] == 1} {
        return [lindex $args 0]
    }
    error "[group_key $group] (line [dict get $group line]) has no $name"
}

# Args of a complex attribute of a group, as words; error if missing.
proc liberty::complex {group name} {
    set item [find $group complex $name]
    if {$item eq ""} {
        error "[group_key $group] (line [dict get $group line]) has no $name"
    }
    return [words [dict get $item args]]
}

# A table group as a dict: index_1, index_2, values (flat, index_1 outer).
# An index the group does not write is taken from TEMPLATE (its
# lu_table_template group), if given. Fails unless every word is a number
# and values holds one row (string) per index_1 point, each with one entry
# per index_2 point.
proc liberty::table {group {template ""}} {
    set where "[group_key $group] (line [dict get $group line])"
    set table [dict create]
    foreach name {index_1 index_2 values} {
        set source $group
        if {$template ne "" && $name ne "values" && [find $group complex $name] eq ""} {
            set source $template
        }
        set words [complex $source $name]
        foreach word $words {
            if {![string is double -strict $word]} {
                error "$where: $name holds '$word', not a number"
            }
        }
        dict set table $name $words
    }
    set rows [dict get [find $group complex values] args]
    set columns [llength [dict get $table index_2]]
    if {[llength $rows] != [llength [dict get $table index_1]]} {
        error "$where: [llength $rows] rows of values, index_1 has [llength [dict get $table index_1]]"
    }
    foreach row $rows {
        set count [llength [words [list $row]]]
        if {$count != $columns} {
            error "$where: a row of $count values, index_2 has $columns"
        }
    }
    return $table
}

# The value of a table group (cell_rise, ...) of LIBRARY at the point where
# each variable of its lu_table_template takes the value POINT gives it:
#   liberty::entry $library $group {input_net_transition 0.1 total_output_net_capacitance 0.003}
proc liberty::entry {library group point} {
    set template [group $library lu_table_template [lindex [dict get $group args] 0]]
    set coordinates {}
    foreach n {1 2} {
        set variable [attribute $template variable_$n]
        if {![dict exists $point $variable]} {
            error "[group_key $group] (line [dict get $group line]): variable_$n of its template is $variable, not one of: [dict keys $point]"
        }
        lappend coordinates [dict get $point $variable]
    }
    return [lookup [table $group $template] {*}$coordinates]
}

# Value of a table at the index point (AT_1 in index_1, AT_2 in index_2),
# which must be in its index (no interpolation).
proc liberty::lookup {table at_1 at_2} {
    set i [index_position [dict get $table index_1] $at_1]
    set j [index_position [dict get $table index_2] $at_2]
    if {$i < 0 || $j < 0} {
        error "index point ($at_1, $at_2) is not in the table's index ([dict get $table index_1]; [dict get $table index_2])"
    }
    return [lindex [dict get $table values] [expr {$i * [llength [dict get $table index_2]] + $j}]]
}

proc liberty::index_position {index value} {
    set k 0
    foreach entry $index {
        if {abs($entry - $value) <= 1e-9 * max(abs($entry), abs($value))} {
            return $k
        }
        incr k
    }
    return -1
}
