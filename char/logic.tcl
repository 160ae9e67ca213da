# Logic of a cell read from its Liberty function strings (cells::read
# outputs): the timing arcs to characterize and the input states for
# leakage. Functions use ! & | + ^ and parentheses (Liberty syntax); any
# other character is refused, so a function this code cannot read fails.

namespace eval logic {}

# A Liberty function as a Tcl expression over variables $pin.
proc logic::to_expr {function inputs} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|+^()]|\s+|.} $function]
    set expr ""
    foreach token $tokens {
        if {[regexp {^\s+$} $token]} continue
        if {[regexp {^[A-Za-z_]} $token]} {
            if {$token ni $inputs} {
                error "function '$function' names '$token', which is not an input ($inputs)"
            }
            append expr "\$$token"
            continue
        }
        switch -- $token {
            ! - ( - ) - ^ { append expr $token }
            & { append expr "&&" }
            | - + { append expr "||" }
            default { error "function '$function': cannot read '$token'" }
        }
    }
    return $expr
}

# Value (0 or 1) of an expression from to_expr under a dict pin -> 0/1.
proc logic::evaluate {expr values} {
    return [apply [list [dict keys $values] "expr {($expr) ? 1 : 0}"] {*}[dict values $values]]
}

# Every assignment of 0/1 to the given pins, as dicts, the first pin the
# most significant (0...0 first).
proc logic::assignments {pins} {
    set result {}
    set n [llength $pins]
    for {set code 0} {$code < (1 << $n)} {incr code} {
        set values [dict create]
        for {set i 0} {$i < $n} {incr i} {
            dict set values [lindex $pins $i] [expr {($code >> ($n - 1 - $i)) & 1}]
        }
        lappend result $values
    }
    return $result
}

# Liberty `when` string of an input state, e.g. "!A&B".
proc logic::when {values} {
    set terms {}
    dict for {pin value} $values {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# The timing arcs of a cell (a dict from cells::read): a list of dicts
# related_pin, pin, sense (negative_unate|positive_unate), side (dict of the
# other inputs' values that let related_pin switch the output: the first
# such assignment in the order of logic::assignments). An arc whose sense
# depends on the other inputs (non-unate) is refused for now.
proc logic::arcs {cell} {
    set inputs [dict get $cell inputs]
    set arcs {}
    foreach {pin function} [dict get $cell outputs] {
        set expr [to_expr $function $inputs]
        foreach related $inputs {
            set others [lsearch -all -inline -exact -not $inputs $related]
            set senses {}
            set first_side {}
            foreach side [assignments $others] {
                set low [evaluate $expr [dict merge $side [dict create $related 0]]]
                set high [evaluate $expr [dict merge $side [dict create $related 1]]]
                if {$low == $high} continue
                lappend senses [expr {$high > $low ? "positive_unate" : "negative_unate"}]
                if {[llength $senses] == 1} { set first_side $side }
            }
            if {[llength $senses] == 0} continue
            if {[llength [lsort -unique $senses]] > 1} {
                error "[dict get $cell name]: arc $related -> $pin is non-unate; not characterized yet"
            }
            lappend arcs [dict create related_pin $related pin $pin \
                sense [lindex $senses 0] side $first_side]
        }
    }
    return $arcs
}
