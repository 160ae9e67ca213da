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

# The timing arcs of a cell (a dict from cells::read), one per related
# pin, output and side state: a list of dicts related_pin, pin, side (a
# dict of the other inputs' values, in the order of logic::assignments)
# and sense (positive_unate or negative_unate: whether the output follows
# the related pin or its inverse in that state). Every side state in which
# the related pin switches the output is listed, so an output whose sense
# depends on the side inputs (non-unate, the adders' sum) has arcs of both
# senses.
proc logic::arcs {cell} {
    set inputs [dict get $cell inputs]
    set arcs {}
    foreach related $inputs {
        set others [lsearch -all -inline -exact -not $inputs $related]
        foreach side [assignments $others] {
            foreach {pin function} [dict get $cell outputs] {
                set expr [to_expr $function $inputs]
                set low [evaluate $expr [dict merge $side [dict create $related 0]]]
                set high [evaluate $expr [dict merge $side [dict create $related 1]]]
                if {$low == $high} continue
                lappend arcs [dict create related_pin $related pin $pin side $side \
                    sense [expr {$high > $low ? "positive_unate" : "negative_unate"}]]
            }
        }
    }
    return $arcs
}

# The arc groups of a cell: one per related pin, output and sense, a list
# of dicts related_pin, pin, sense, sides (the side states of its arcs, in
# the order of logic::assignments). Related pins in the order of the
# cell's inputs, outputs in the order of its definition, positive_unate
# before negative_unate. Each group is one Liberty timing group.
proc logic::groups {cell} {
    set groups {}
    foreach related [dict get $cell inputs] {
        foreach {pin function} [dict get $cell outputs] {
            foreach sense {positive_unate negative_unate} {
                set sides {}
                foreach arc [arcs $cell] {
                    if {[dict get $arc related_pin] eq $related && [dict get $arc pin] eq $pin
                            && [dict get $arc sense] eq $sense} {
                        lappend sides [dict get $arc side]
                    }
                }
                if {[llength $sides] > 0} {
                    lappend groups [dict create related_pin $related pin $pin sense $sense sides $sides]
                }
            }
        }
    }
    return $groups
}

# The switching states of a cell: one per related pin and side state in
# which the related pin switches at least one output, a list of dicts
# related_pin, side and outputs (output -> sense, for every output it
# switches there), related pins in the order of the cell's inputs.
proc logic::states {cell} {
    set states {}
    foreach arc [arcs $cell] {
        set key [list [dict get $arc related_pin] [dict get $arc side]]
        dict set outputs $key [dict get $arc pin] [dict get $arc sense]
    }
    if {![info exists outputs]} {
        return {}
    }
    dict for {key switched} $outputs {
        lassign $key related side
        lappend states [dict create related_pin $related side $side outputs $switched]
    }
    return $states
}
