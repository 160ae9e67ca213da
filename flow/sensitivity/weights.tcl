# The sensitivity flow's arithmetic, apart from ngspice: the coupling
# capacitors of a netlist, D_cell over a run's arcs, and the W table from a
# session's scores. Read by flow/sensitivity/session.tcl, table.tcl and
# rank.tcl.

namespace eval weights {
    # A number as ngspice and the session print it: a finite decimal
    # (`string is double` would also take inf, nan and 0x1f).
    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# A SPICE value with an optional scale letter (Magic writes 0.12331f), in
# farads.
proc weights::farads {text} {
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $text -> number unit]
            || ![string is double -strict $number]} {
        error "cannot read the capacitance '$text'"
    }
    set scales {"" 1 f 1e-15 p 1e-12 a 1e-18 n 1e-9}
    set unit [string tolower $unit]
    if {![dict exists $scales $unit]} {
        error "cannot read the capacitance '$text' (unit '$unit')"
    }
    return [expr {$number * [dict get $scales $unit]}]
}

# The coupling capacitors of the cell's subcircuit in NETLIST: a dict from
# element name to {a b value}, nets a and b, value in farads. A capacitor to
# the substrate (the cell's pwell port) is a ground capacitance, and one of
# value 0 has nothing to cut; neither is listed.
proc weights::couplings {netlist cell} {
    set f [open $netlist]
    set text [read $f]
    close $f
    set name [dict get $cell name]
    if {![regexp -line "^\\.subckt\\s+$name\\s+(.*)$" $text -> ports]
            || [string trim $ports] ne [dict get $cell ports]} {
        error "$netlist has no .subckt $name with the ports [dict get $cell ports]"
    }
    set substrate [lindex [dict keys [dict filter [dict get $cell supplies] value pwell]] 0]
    set couplings [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} { set inside 1; continue }
        if {[regexp -nocase {^\.ends} $line]} { set inside 0; continue }
        if {!$inside || ![regexp -nocase {^C} $line]} continue
        # Element, two nodes, value, then at most a comment.
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*(\$.*)?$} $line -> element a b value]} {
            error "$netlist: cannot read the capacitor line '$line'"
        }
        set value [farads $value]
        if {$value == 0 || $substrate in [list $a $b] || $a eq $b} continue
        dict set couplings $element [list $a $b $value]
    }
    if {[dict size $couplings] == 0} {
        error "$netlist holds no coupling capacitor in $name"
    }
    return $couplings
}

# Every net that a coupling capacitor touches, sorted.
proc weights::nets {couplings} {
    set nets {}
    dict for {element c} $couplings {
        lappend nets [lindex $c 0] [lindex $c 1]
    }
    return [lsort -unique $nets]
}

# The coupling capacitors that touch net N.
proc weights::touching {couplings n} {
    return [dict keys [dict filter $couplings script {element c} {
        expr {$n in [lrange $c 0 1]}
    }]]
}

# The coupling capacitors between nets N and M.
proc weights::between {couplings n m} {
    return [dict keys [dict filter $couplings script {element c} {
        expr {[lsort [lrange $c 0 1]] eq [lsort [list $n $m]]}
    }]]
}

# Their total capacitance, farads.
proc weights::total {couplings elements} {
    set sum 0.0
    foreach element $elements {
        set sum [expr {$sum + [lindex [dict get $couplings $element] 2]}]
    }
    return $sum
}

# D_cell: the largest of a list of {delay arc}, as {delay arc}; ties keep
# the first. The sessions' runs and the study table (flow/study/table.tcl)
# both take it.
proc weights::dcell {arcs} {
    if {[llength $arcs] == 0} {
        error "no arc to take D_cell of"
    }
    set worst [lindex $arcs 0]
    foreach arc [lrange $arcs 1 end] {
        if {[lindex $arc 0] > [lindex $worst 0]} {
            set worst $arc
        }
    }
    return $worst
}

# The screened subset from a list of {net S(n)}: the COUNT nets of largest
# S(n) among those with S(n) > 0, ties in the order of the list (lsort is
# a stable merge sort).
proc weights::screen {scores count} {
    set positive [lmap score $scores {expr {[lindex $score 1] > 0 ? $score : [continue]}}]
    set ranked [lsort -real -decreasing -index 1 $positive]
    return [lmap score [lrange $ranked 0 [expr {$count - 1}]] {lindex $score 0}]
}

# W(n,m) = Q(S(n,m)), S in ps, for S > 0: one more than the number of the
# template's sensitivity_buckets (ps, rising) at or below S. Monotone in S,
# and symmetric since a pair is unordered.
proc weights::bucket {s} {
    if {$s <= 0} {
        error "no weight for a non-positive score $s ps"
    }
    set w 1
    foreach edge [template::get sensitivity_buckets_ps] {
        if {$s >= $edge} { incr w }
    }
    return $w
}

# A session's scores file as a dict: cell, base (D, s), nets (net -> S),
# screened, pairs ({n m} sorted -> dict S C), runs, seconds. S in ps,
# capacitance in fF. Every line must read, and the file must end; a number
# is a finite decimal.
proc weights::read_scores {path} {
    variable decimal
    if {![file exists $path]} {
        error "$path is missing"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set scores [dict create nets {} pairs {}]
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {$number == 1} {
            if {![regexp {^# (\S+) at } $line -> cell]} {
                error "$path line 1: no cell named"
            }
            dict set scores cell $cell
            continue
        }
        if {[catch {llength $line}] || [llength $line] < 2} {
            error "$path line $number: cannot read '$line'"
        }
        set kind [lindex $line 0]
        switch -- $kind {
            every - base { set fields [lrange $line 1 end] }
            net { set fields [lrange $line 2 end] }
            pair { set fields [lrange $line 3 end] }
            screened { dict set scores screened [lindex $line 1]; continue }
            runs {
                if {![string is integer -strict [lindex $line 1]] || [lindex $line 2] ne "seconds"
                        || ![regexp $decimal [lindex $line 3]] || [llength $line] != 4} {
                    error "$path line $number: cannot read '$line'"
                }
                dict set scores runs [lindex $line 1]
                dict set scores seconds [lindex $line 3]
                continue
            }
            default { error "$path line $number: cannot read '$line'" }
        }
        if {[llength $fields] % 2 != 0} {
            error "$path line $number: cannot read '$line'"
        }
        foreach key [expr {$kind in {every base} ? {D} : {D S C}}] {
            if {![dict exists $fields $key] || ![regexp $decimal [dict get $fields $key]]} {
                error "$path line $number: no number $key in '$line'"
            }
        }
        switch -- $kind {
            base {
                dict set scores base [expr {[dict get $fields D] * 1e9}]
                dict set scores arc [dict get $fields arc]
            }
            net { dict set scores nets [lindex $line 1] [expr {[dict get $fields S] * 1e12}] }
            pair {
                dict set scores pairs [lsort [lrange $line 1 2]] \
                    [dict create S [expr {[dict get $fields S] * 1e12}] C [expr {[dict get $fields C] * 1e15}]]
            }
        }
    }
    foreach key {cell base runs screened} {
        if {![dict exists $scores $key]} {
            error "$path has no '$key' line: the session did not end"
        }
    }
    return $scores
}

# The W table of a scores dict: the pairs of positive S, largest first
# (ties in the order of the pair names), each a dict n m S C W.
proc weights::table {scores} {
    set rows {}
    foreach pair [lsort -dictionary [dict keys [dict get $scores pairs]]] {
        set s [dict get $scores pairs $pair S]
        if {$s <= 0} continue
        lappend rows [list $s [dict create n [lindex $pair 0] m [lindex $pair 1] S $s \
            C [dict get $scores pairs $pair C] W [bucket $s]]]
    }
    # lsort is a stable merge sort: ties stay in the order of the names.
    return [lmap row [lsort -real -decreasing -index 0 $rows] {lindex $row 1}]
}

# Ranks of a list of numbers, 1 for the least, ties given the mean of the
# ranks they span. (tcllib 2.0's math::statistics::spearman-rank ranks ties
# with whole numbers: {5 6 7 8 7} as {1 2 3 5 3}, not {1 2 3.5 5 3.5}.)
proc weights::ranks {values} {
    set order [lsort -real -indices $values]
    set ranks [lrepeat [llength $values] 0]
    set i 0
    while {$i < [llength $order]} {
        set j $i
        while {$j + 1 < [llength $order]
                && [lindex $values [lindex $order [expr {$j + 1}]]] == [lindex $values [lindex $order $i]]} {
            incr j
        }
        foreach k [lrange $order $i $j] {
            lset ranks $k [expr {($i + $j) / 2.0 + 1}]
        }
        set i [expr {$j + 1}]
    }
    return $ranks
}

# Spearman's rank correlation of two lists of numbers: Pearson's
# correlation (tcllib) of their ranks.
proc weights::spearman {a b} {
    package require math::statistics
    if {[llength $a] != [llength $b] || [llength $a] < 3} {
        error "Spearman's correlation needs two lists of one length, at least 3 ([llength $a], [llength $b])"
    }
    # A list of one value has no rank order: tcllib's corr would give 0
    # (or 1 when both are so), a figure for an undefined correlation.
    foreach list [list $a $b] {
        if {[llength [lsort -unique -real $list]] < 2} {
            error "Spearman's correlation is undefined over a list whose values are all equal ([lindex $list 0])"
        }
    }
    return [math::statistics::corr [ranks $a] [ranks $b]]
}

# The top-10 capture of a target by a reference (the coupling-sensitivity
# paper, section 2.2): the share of the reference's top pairs (its
# sensitivity_top_pairs positive pairs of largest S, or all its positive
# pairs if fewer) found among the target's top pairs. Each a W table.
proc weights::capture {reference target} {
    set count [template::get sensitivity_top_pairs]
    set top_reference [lmap row [lrange $reference 0 [expr {$count - 1}]] {list [dict get $row n] [dict get $row m]}]
    set top_target [lmap row [lrange $target 0 [expr {$count - 1}]] {list [dict get $row n] [dict get $row m]}]
    if {[llength $top_reference] == 0} {
        error "the reference has no positive pair"
    }
    set found 0
    foreach pair $top_reference {
        if {$pair in $top_target} { incr found }
    }
    return [expr {double($found) / [llength $top_reference]}]
}

# A variant's W score: the sum over the W table's pairs of W(n,m) times the
# variant's extracted coupling between n and m (fF), from its couplings
# (weights::couplings). Lower is less coupling where the delay feels it.
proc weights::wscore {table couplings} {
    set sum 0.0
    foreach row $table {
        set c [total $couplings [between $couplings [dict get $row n] [dict get $row m]]]
        set sum [expr {$sum + [dict get $row W] * $c * 1e15}]
    }
    return $sum
}

# The W table of a session as Markdown: the pairs of positive S (TABLE,
# weights::table), largest first, with their coupling, S and W.
proc weights::wtable {scores table} {
    set buckets [template::get sensitivity_buckets_ps]
    set lines [list "# W table: [dict get $scores cell]" "" \
        "D_base [format %.4f [dict get $scores base]] ns; each pair's coupling cut by [expr {[template::get sensitivity_eta] * 100}] %; S = D_base - D, ps; W = 1 below [lindex $buckets 0] ps, one more at each of [join $buckets {, }] ps." \
        "Screened nets: [join [lmap n [dict get $scores screened] {format "%s (%.3f)" $n [dict get $scores nets $n]}] {, }]; [dict get $scores runs] runs in [dict get $scores seconds] s." \
        "" "| rank | pair | coupling fF | S ps | W |" "| ---: | --- | ---: | ---: | ---: |"]
    set rank 0
    foreach row $table {
        lappend lines [format "| %d | %s-%s | %.4f | %.4f | %d |" [incr rank] [dict get $row n] [dict get $row m] \
            [dict get $row C] [dict get $row S] [dict get $row W]]
    }
    lappend lines "" "[expr {[dict size [dict get $scores pairs]] - [llength $table]}] pairs of non-positive S dropped."
    return [join $lines \n]\n
}
