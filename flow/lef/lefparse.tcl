# Read the blocks of a technology LEF that the comparison needs: each SITE
# and LAYER block as a dict of its values. Pure Tcl.
#
# lefparse::load PATH STRICT returns a dict
#   sites  NAME -> {size {W H} symmetry WORDS class WORD}
#   layers NAME -> {type WORD direction WORD pitch {X ?Y?} offset {X ?Y?}
#                   width N spacing {{WIDTH SPACING}...} area N
#                   enclosed_area N thickness N resistance N capacitance N
#                   edge_capacitance N enclosure_below {A B}
#                   enclosure_above {C D}}
#   (only the values the block states).
# STRICT (for the library's own file): any statement of a LAYER or SITE block
# that is not one of those, a number that does not parse, a value stated twice
# or a file without END LIBRARY is an error. Otherwise (a reference file)
# other statements are skipped; a value stated twice must agree.

package require fileutil
namespace eval lefparse {}

proc lefparse::number {path context word} {
    if {![string is double -strict $word]} {
        error "$path: unparsed value '$word' in $context"
    }
    return $word
}

# The statements of a block body: comments dropped, split at ';' outside
# double quotes, each a list of words.
proc lefparse::statements {body} {
    set clean {}
    foreach line [split $body \n] {
        regsub {#.*$} $line {} line
        append clean $line " "
    }
    set statements {}
    set words {}
    foreach token [regexp -all -inline {"[^"]*"|;|[^\s;"]+} $clean] {
        if {$token eq ";"} {
            lappend statements $words
            set words {}
        } else {
            lappend words $token
        }
    }
    if {[llength $words] > 0} {
        lappend statements [concat {UNENDED} $words]
    }
    return $statements
}

proc lefparse::put {path context values key value strict} {
    if {[dict exists $values $key]} {
        if {$strict} {
            error "$path: $context states $key twice"
        }
        if {[dict get $values $key] ne $value} {
            error "$path: $context states $key twice, as '[dict get $values $key]' and '$value'"
        }
    }
    dict set values $key $value
    return $values
}

# The numbers of a statement, exactly COUNT of them (a list of COUNT counts
# that are allowed).
proc lefparse::numbers {path context statement words counts} {
    if {[llength $words] ni $counts} {
        error "$path: unparsed statement '$statement' in $context"
    }
    foreach word $words {
        number $path $context $word
    }
    return $words
}

proc lefparse::layer {path name body strict} {
    set context "LAYER $name"
    set values {}
    foreach statement [statements $body] {
        set keyword [lindex $statement 0]
        set rest [lrange $statement 1 end]
        switch -- $keyword {
            TYPE - DIRECTION {
                if {[llength $rest] != 1} {
                    error "$path: unparsed statement '$statement' in $context"
                }
                set key [string tolower $keyword]
                set value [lindex $rest 0]
            }
            PITCH - OFFSET {
                set key [string tolower $keyword]
                set value [numbers $path $context $statement $rest {1 2}]
            }
            WIDTH - AREA - THICKNESS - EDGECAPACITANCE - MINENCLOSEDAREA {
                set key [dict get {WIDTH width AREA area THICKNESS thickness
                    EDGECAPACITANCE edge_capacitance MINENCLOSEDAREA enclosed_area} $keyword]
                set value [lindex [numbers $path $context $statement $rest 1] 0]
            }
            RESISTANCE {
                # RPERSQ on a routing layer; a cut layer's value is per cut.
                if {[lindex $rest 0] eq "RPERSQ"} {
                    set rest [lrange $rest 1 end]
                }
                set key resistance
                set value [lindex [numbers $path $context $statement $rest 1] 0]
            }
            CAPACITANCE {
                if {[lindex $rest 0] ne "CPERSQDIST"} {
                    error "$path: unparsed statement '$statement' in $context"
                }
                set key capacitance
                set value [lindex [numbers $path $context $statement [lrange $rest 1 end] 1] 0]
            }
            SPACING {
                # A plain spacing; ranged or other forms are not read.
                if {[llength $rest] != 1} {
                    if {$strict} {
                        error "$path: unparsed statement '$statement' in $context"
                    }
                    continue
                }
                set key spacing
                set value [list [list 0 [number $path $context [lindex $rest 0]]]]
            }
            SPACINGTABLE {
                if {[lrange $rest 0 1] ne {PARALLELRUNLENGTH 0} || [llength $rest] % 3 != 2
                        || [llength $rest] < 5} {
                    error "$path: unparsed statement '$statement' in $context"
                }
                set key spacing
                set value {}
                foreach {word width spacing} [lrange $rest 2 end] {
                    if {$word ne "WIDTH"} {
                        error "$path: unparsed statement '$statement' in $context"
                    }
                    lappend value [numbers $path $context $statement [list $width $spacing] 2]
                }
            }
            ENCLOSURE {
                set side [string tolower [lindex $rest 0]]
                if {$side ni {below above}} {
                    error "$path: unparsed statement '$statement' in $context"
                }
                set key enclosure_$side
                set value [numbers $path $context $statement [lrange $rest 1 end] 2]
            }
            PROPERTY {
                continue
            }
            default {
                if {$strict} {
                    error "$path: unparsed statement '$statement' in $context"
                }
                continue
            }
        }
        set values [put $path $context $values $key $value $strict]
    }
    return $values
}

proc lefparse::site {path name body strict} {
    set context "SITE $name"
    set values {}
    foreach statement [statements $body] {
        set rest [lrange $statement 1 end]
        switch -- [lindex $statement 0] {
            SIZE {
                if {[llength $rest] != 3 || [lindex $rest 1] ne "BY"} {
                    error "$path: unparsed statement '$statement' in $context"
                }
                set values [put $path $context $values size [list \
                    [number $path $context [lindex $rest 0]] [number $path $context [lindex $rest 2]]] $strict]
            }
            SYMMETRY {
                set values [put $path $context $values symmetry $rest $strict]
            }
            CLASS {
                set values [put $path $context $values class $rest $strict]
            }
            default {
                if {$strict} {
                    error "$path: unparsed statement '$statement' in $context"
                }
            }
        }
    }
    return $values
}

proc lefparse::load {path strict} {
    if {![file exists $path]} {
        error "$path: file missing"
    }
    set text [fileutil::cat $path]
    set result [dict create sites {} layers {}]
    set lines [split $text \n]
    set ended 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [string trim [lindex $lines $i]]
        if {$line eq "END LIBRARY"} {
            set ended 1
            break
        }
        if {$line in {UNITS PROPERTYDEFINITIONS}} {
            set kind $line
            set name $line
        } elseif {![regexp {^(LAYER|SITE|VIA|VIARULE|MACRO)\s+([^\s;]+)(\s+\w+)?$} $line -> kind name]} {
            continue
        }
        set body {}
        set closed 0
        for {incr i} {$i < [llength $lines]} {incr i} {
            set inner [string trim [lindex $lines $i]]
            if {$inner eq "END $name"} {
                set closed 1
                break
            }
            append body $inner \n
        }
        if {!$closed} {
            error "$path: $kind $name has no END $name"
        }
        switch -- $kind {
            LAYER {
                if {[dict exists $result layers $name]} {
                    error "$path: LAYER $name is defined twice"
                }
                dict set result layers $name [layer $path $name $body $strict]
            }
            SITE {
                if {[dict exists $result sites $name]} {
                    error "$path: SITE $name is defined twice"
                }
                dict set result sites $name [site $path $name $body $strict]
            }
        }
    }
    if {$strict && !$ended} {
        error "$path: no END LIBRARY line"
    }
    return $result
}
