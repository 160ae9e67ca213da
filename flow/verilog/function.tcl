# Liberty function strings ("!A", "(A&B)|(C&(A^B))", "A B + C'") turned into
# Verilog expressions. Liberty's precedence: inversion (! prefix, ' postfix),
# then ^, then AND (& * or two operands side by side), then OR (| +).
# Every pin must be one of the cell's inputs.

namespace eval function {}

proc function::tokens {text} {
    set tokens {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*|[01]|[()!'^&*|+])\s*(.*)$} $rest -> token rest]} {
            lappend tokens $token
        } else {
            error "function \"$text\": cannot read \"$rest\""
        }
    }
    return $tokens
}

proc function::verilog {text inputs} {
    variable tokens [tokens $text]
    variable position 0
    variable pins $inputs
    variable source $text
    set expression [parse_or]
    if {$position != [llength $tokens]} {
        error "function \"$text\": unexpected \"[lindex $tokens $position]\""
    }
    return $expression
}

# The inputs a function names, in the cell's input order.
proc function::inputs {text inputs} {
    set named {}
    foreach token [tokens $text] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {$token ni $inputs} {
                error "function \"$text\": \"$token\" is not an input ($inputs)"
            }
            lappend named $token
        }
    }
    return [lmap input $inputs {expr {$input in $named ? $input : [continue]}}]
}

proc function::peek {} {
    variable tokens
    variable position
    return [lindex $tokens $position]
}

proc function::take {} {
    variable tokens
    variable position
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc function::parse_or {} {
    set terms [list [parse_and]]
    while {[peek] in {| +}} {
        take
        lappend terms [parse_and]
    }
    return [combine $terms |]
}

proc function::parse_and {} {
    set terms [list [parse_xor]]
    while 1 {
        set next [peek]
        if {$next in {& *}} {
            take
        } elseif {$next eq "" || $next ni {( !} && ![regexp {^[A-Za-z_01]} $next]} {
            break
        }
        lappend terms [parse_xor]
    }
    return [combine $terms &]
}

proc function::parse_xor {} {
    set terms [list [parse_unary]]
    while {[peek] eq "^"} {
        take
        lappend terms [parse_unary]
    }
    return [combine $terms ^]
}

proc function::parse_unary {} {
    if {[peek] eq "!"} {
        take
        return "~[parse_unary]"
    }
    set operand [parse_primary]
    while {[peek] eq "'"} {
        take
        set operand "~$operand"
    }
    return $operand
}

proc function::parse_primary {} {
    variable pins
    variable source
    set token [take]
    if {$token eq "("} {
        set inner [parse_or]
        if {[take] ne ")"} {
            error "function \"$source\": a \"(\" is not closed"
        }
        # combine already bracketed anything with an operator
        return $inner
    }
    if {$token eq "0" || $token eq "1"} {
        return "1'b$token"
    }
    if {[regexp {^[A-Za-z_]} $token]} {
        if {$token ni $pins} {
            error "function \"$source\": \"$token\" is not an input ($pins)"
        }
        return $token
    }
    error "function \"$source\": expected a pin, a constant or \"(\", found \"$token\""
}

proc function::combine {terms operator} {
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return "([join $terms " $operator "])"
}

# The value, 0 or 1, of a function at one input vector (values: a dict of
# each input to 0 or 1), from its Verilog expression evaluated by Tcl's expr:
# ~ & | ^ act on bit 0 there as in Verilog.
proc function::value {text inputs values} {
    set expression [string map {1'b0 0 1'b1 1} [verilog $text $inputs]]
    set bound [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $expression {[dict get $values &]}]
    return [expr "($bound) & 1"]
}

# The sense of a function's output in one input at each state of the other
# inputs: a list of {state sense}, the states in the order of
# flow/sim/vectors.tcl over the other inputs (a dict of each to 0 or 1), the
# sense positive, negative or none (the output does not follow the input).
proc function::senses {text inputs input} {
    set others [lsearch -all -inline -not -exact $inputs $input]
    set result {}
    for {set value 0} {$value < (1 << [llength $others])} {incr value} {
        set state [dict create]
        foreach other $others k [lsearch -all $others *] {
            dict set state $other [expr {($value >> ([llength $others] - 1 - $k)) & 1}]
        }
        set low [value $text $inputs [dict merge $state [dict create $input 0]]]
        set high [value $text $inputs [dict merge $state [dict create $input 1]]]
        set sense [expr {$low == $high ? "none" : ($high ? "positive" : "negative")}]
        lappend result $state $sense
    }
    return $result
}
