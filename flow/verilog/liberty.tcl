# A reader for Liberty files: the group/attribute syntax of the Liberty
# format, and table look-up at an index point. Pure Tcl.
#
# A parsed file is a list of statements, each one of
#   {group NAME ARGS BODY}   NAME (ARGS) { BODY }
#   {simple NAME VALUE}      NAME : VALUE ;
#   {complex NAME ARGS}      NAME (ARGS) ;
# ARGS is a list of values; quoted strings lose their quotes.
# Anything else is an error naming the file and the token where it stopped.

namespace eval liberty {}

proc liberty::read {path} {
    if {![file exists $path]} {
        error "liberty: no file $path"
    }
    set f [open $path]
    set text [::read $f]
    close $f
    return [parse $text $path]
}

proc liberty::parse {text {source text}} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
    set position 0
    set statements [statements $tokens position $source]
    if {$position != [llength $tokens]} {
        error "liberty: $source: unexpected '[lindex $tokens $position]' at token $position"
    }
    return $statements
}

proc liberty::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

proc liberty::is_word {token} {
    return [expr {$token ne "" && [string first $token "(){}:;,"] < 0}]
}

# Statements up to a closing brace or the end of the tokens.
proc liberty::statements {tokens positionVar source} {
    upvar 1 $positionVar i
    set result {}
    while {$i < [llength $tokens] && [lindex $tokens $i] ne "\}"} {
        set name [lindex $tokens $i]
        set next [lindex $tokens [expr {$i + 1}]]
        if {![is_word $name]} {
            error "liberty: $source: expected a name, found '$name' at token $i"
        }
        if {$next eq ":"} {
            set value [lindex $tokens [expr {$i + 2}]]
            if {![is_word $value] || [lindex $tokens [expr {$i + 3}]] ne ";"} {
                error "liberty: $source: attribute '$name' is not 'name : value ;' at token $i"
            }
            lappend result [list simple $name [unquote $value]]
            incr i 4
        } elseif {$next eq "("} {
            incr i 2
            set arguments {}
            while {[lindex $tokens $i] ne ")"} {
                if {$i >= [llength $tokens]} {
                    error "liberty: $source: file ends inside '$name'"
                }
                set token [lindex $tokens $i]
                if {![is_word $token]} {
                    error "liberty: $source: bad argument '$token' of '$name' at token $i"
                }
                lappend arguments [unquote $token]
                incr i
                if {[lindex $tokens $i] eq ","} {
                    incr i
                } elseif {[lindex $tokens $i] ne ")"} {
                    error "liberty: $source: expected ',' or ')' in '$name' at token $i"
                }
            }
            incr i
            set after [lindex $tokens $i]
            if {$after eq ";"} {
                lappend result [list complex $name $arguments]
                incr i
            } elseif {$after eq "\{"} {
                incr i
                set body [statements $tokens i $source]
                if {[lindex $tokens $i] ne "\}"} {
                    error "liberty: $source: group '$name' is not closed"
                }
                incr i
                lappend result [list group $name $arguments $body]
            } elseif {$after eq "" && $i == [llength $tokens]} {
                error "liberty: $source: file ends inside '$name'"
            } else {
                error "liberty: $source: expected ';' or '\{' after '$name (...)' at token $i"
            }
        } else {
            error "liberty: $source: expected ':' or '(' after '$name' at token $i"
        }
    }
    return $result
}

# The groups NAME in a statement list, optionally only those whose first
# argument is ARGUMENT.
proc liberty::groups {statements name {argument *}} {
    set found {}
    foreach statement $statements {
        lassign $statement type statement_name arguments body
        if {$type eq "group" && $statement_name eq $name
                && ($argument eq "*" || [lindex $arguments 0] eq $argument)} {
            lappend found $statement
        }
    }
    return $found
}

# The one group NAME (ARGUMENT) in a statement list: an error if absent or repeated.
proc liberty::group {statements name argument} {
    set found [groups $statements $name $argument]
    if {[llength $found] != 1} {
        error "liberty: [llength $found] groups '$name ($argument)', expected one"
    }
    return [lindex $found 0]
}

# Value of the simple attribute NAME, or DEFAULT; with no default, an error if absent.
proc liberty::attribute {statements name args} {
    foreach statement $statements {
        if {[lindex $statement 0] eq "simple" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    if {[llength $args] == 1} {
        return [lindex $args 0]
    }
    error "liberty: no attribute '$name'"
}

# Arguments of the complex attribute NAME: an error if absent.
proc liberty::complex {statements name} {
    foreach statement $statements {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    error "liberty: no attribute '$name ()'"
}

# "0.1, 0.2" (one or more quoted rows) -> a flat list of numbers.
proc liberty::numbers {arguments} {
    set result {}
    foreach row $arguments {
        foreach item [split $row ","] {
            set item [string trim $item]
            if {![string is double -strict $item]} {
                error "liberty: '$item' is not a number"
            }
            lappend result $item
        }
    }
    return $result
}

# Index of VALUE in the list of numbers INDEX (same number to 1e-9 relative),
# or an error saying the point is not on the table's grid.
proc liberty::index_of {index value what} {
    set position 0
    foreach item $index {
        if {abs($item - $value) <= 1e-9 * max(abs($item), abs($value))} {
            return $position
        }
        incr position
    }
    error "liberty: $what $value is not an index point of the table ($index)"
}

# The entry of a two-variable table group (cell_rise, cell_fall, ...) at the
# point where each named variable takes the given value:
#   liberty::entry $library $table {input_net_transition 0.1 total_output_net_capacitance 0.003}
# The variables are read from the table's lu_table_template; its own index_1
# and index_2 override the template's. Returns the entry as written in the file.
proc liberty::entry {library table point} {
    lassign $table type name arguments body
    set template_name [lindex $arguments 0]
    set template [lindex [group $library lu_table_template $template_name] 3]
    set positions {}
    foreach n {1 2} {
        set variable [attribute $template variable_$n]
        if {![dict exists $point $variable]} {
            error "liberty: table '$name' ($template_name) has variable_$n $variable, not one of: [dict keys $point]"
        }
        if {[catch {complex $body index_$n} index_arguments]} {
            set index_arguments [complex $template index_$n]
        }
        set index [numbers $index_arguments]
        lappend positions [index_of $index [dict get $point $variable] $variable]
        lappend sizes [llength $index]
    }
    set values {}
    foreach row [complex $body values] {
        set items {}
        foreach item [split $row ","] {
            set item [string trim $item]
            if {![string is double -strict $item]} {
                error "liberty: table '$name': '$item' is not a number"
            }
            lappend items $item
        }
        if {[llength $items] != [lindex $sizes 1]} {
            error "liberty: table '$name': a row of [llength $items] values, index_2 has [lindex $sizes 1]"
        }
        lappend values $items
    }
    if {[llength $values] != [lindex $sizes 0]} {
        error "liberty: table '$name': [llength $values] rows, index_1 has [lindex $sizes 0]"
    }
    return [lindex $values [lindex $positions 0] [lindex $positions 1]]
}
