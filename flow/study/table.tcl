# The study table: one row per layout variant, with its sites and area, the
# area-optimal site count (flow/study/bound.tcl) and whether it meets it, and
# its worst arc delay after extraction (D_cell) at each corner and each of
# the template's study loads, at the study's input transition, with the arc
# that sets it. D_cell is the largest cell_rise or cell_fall entry over every
# timing group of the cell in the study's Liberty file of that corner.
# With -sensitivity DIR (the sensitivity flow's sessions, make
# sensitivity), each row also gets its top three sensitive pairs (S ps, W)
# and its W score under its base's anchor's W table (weights::wscore; the
# anchor is the base's first variant). Then the library cell's pick: of the
# variants of one base, the fewest sites; among equal sites the least W
# score, and among equal W scores the lower D_cell at the first corner and
# the larger study load. The base's `layout` must name it.
#
# With -compare TABLE (make study-compare), each row also gets the
# comparison columns: the variant's area, D_cell at each corner and the
# larger load, and energy per output transition, each over its kit
# counterparts' (issue 7, item 6), read from the comparison table.
# With -table-only (make study-check, which judges the table's figures
# apart from the pick), a pick that the base's `layout` does not name is
# stated in its pick line, not failed: make study judges the pick.
#
# usage: tclsh flow/study/table.tcl ?-compare TABLE? ?-sensitivity DIR? ?-table-only? OUT CORNER=LIBERTY ... -- VARIANT ...
#   the pick is judged only with -sensitivity and without -table-only
#   prints the table and writes it to OUT (Markdown); a variant over its
#   bound prints a MISS line and stays in the table; exits 1 on a FAIL.
set here [file dirname [info script]]
source [file join $here .. .. tech template.tcl]
source [file join $here .. cells.tcl]
source [file join $here .. liberty.tcl]
source [file join $here bound.tcl]
source [file join $here .. compare table.tcl]
source [file join $here .. sensitivity weights.tcl]

namespace eval study {}

proc study::fail {message} {
    puts "FAIL study: $message"
    exit 1
}

# D_cell of a cell in a Liberty file at (transition, load), both index
# points of every table: {value arc}, the largest as the sensitivity flow
# takes it (weights::dcell).
proc study::dcell {library cell_name transition load} {
    set cell [liberty::group $library cell $cell_name]
    set pairs {}
    foreach delay [liberty::delay_tables $cell] {
        dict with delay {
            set arc "$related->$pin"
            set i [index_of [dict get $table index_1] $transition "$cell_name $arc $name index_1"]
            set j [index_of [dict get $table index_2] $load "$cell_name $arc $name index_2"]
            set value [lindex [dict get $table values] [expr {$i * [llength [dict get $table index_2]] + $j}]]
            lappend pairs [list $value "$arc $sense $name"]
        }
    }
    if {[llength $pairs] == 0} {
        error "$cell_name has no cell_rise or cell_fall table"
    }
    return [weights::dcell $pairs]
}

# Position of a value in an index (to 1e-6 relative), or an error.
proc study::index_of {index value what} {
    set k 0
    foreach point $index {
        if {abs($point - $value) <= 1e-6 * abs($value)} {
            return $k
        }
        incr k
    }
    error "$what has no point $value (index $index)"
}

# The pick among the rows of one base: fewest sites, then the least W
# score, then the lower D_cell at the first corner and the last study load.
proc study::pick {rows corner load} {
    set best {}
    foreach row $rows {
        set key [list [dict get $row sites] [dict get $row wscore] [lindex [dict get $row dcell $corner $load] 0]]
        if {$best eq "" || [precedes $key $best_key]} {
            set best $row
            set best_key $key
        }
    }
    return $best
}

# Whether key A comes before key B: the first term that differs decides.
proc study::precedes {a b} {
    foreach x $a y $b {
        if {$x != $y} { return [expr {$x < $y}] }
    }
    return 0
}

# Each row's top three pairs and W score from the sessions in DIR
# (<variant>/scores.txt, <variant>/netlist.spice): rows with keys top3
# (text) and wscore.
proc study::sensitivity {dir rows} {
    set anchors [dict create]
    foreach row [lsort -dictionary -index 1 [lmap row $rows {list $row [dict get $row folder]}]] {
        set row [lindex $row 0]
        if {![dict exists $anchors [dict get $row base]]} {
            dict set anchors [dict get $row base] [dict get $row folder]
        }
    }
    set tables [dict create]
    foreach row $rows {
        set folder [dict get $row folder]
        if {[catch {weights::read_scores [file join $dir $folder scores.txt]} scores]} { fail "sensitivity: $scores" }
        if {[catch {weights::table $scores} table]} { fail "sensitivity: $folder: $table" }
        dict set tables $folder $table
    }
    return [lmap row $rows {
        set folder [dict get $row folder]
        set anchor [dict get $anchors [dict get $row base]]
        if {[catch {weights::couplings [file join $dir $folder netlist.spice] [cells::read $folder]} couplings]} {
            fail "sensitivity: $folder: $couplings"
        }
        dict set row wscore [weights::wscore [dict get $tables $anchor] $couplings]
        dict set row anchor $anchor
        dict set row top3 [join [lmap pair [lrange [dict get $tables $folder] 0 2] {
            format "%s-%s (%.3f, %d)" [dict get $pair n] [dict get $pair m] [dict get $pair S] [dict get $pair W]
        }] {; }]
    }]
}

# The comparison columns of a row: each variant's area, D_cell at each
# corner and the larger study load, and energy at each corner, over the
# same figure of each kit counterpart, read from the comparison table
# (make compare, flow/compare/table.tcl). Returns {header rule cells}.
proc study::comparison {path variants} {
    if {[catch {compare_table::read_table $path} table]} {
        fail "comparison: $table"
    }
    set load [lindex [template::get study_output_loads] end]
    set figures [list "area um2"]
    foreach corner [template::get corners] { lappend figures "D_cell $corner, $load pF (ns)" }
    foreach corner [template::get corners] { lappend figures "energy $corner (fJ)" }
    set header ""
    set rule ""
    set cells [dict create]
    foreach folder $variants {
        set base [dict get [cells::definition $folder] variant_of]
        if {[catch {lrange [compare_kit::rows $base] end-[expr {[llength $compare_kit::libraries] - 1}] end} kit]} {
            fail "comparison: $kit"
        }
        set text ""
        set header ""
        set rule ""
        foreach counterpart $kit library $compare_kit::libraries {
            foreach figure $figures {
                foreach cell [list imsac__$folder $counterpart] {
                    if {![dict exists $table $cell $figure]} {
                        fail "comparison: $path has no '$figure' of $cell"
                    }
                }
                set ratio [expr {[lindex [dict get $table imsac__$folder $figure] 0] / [lindex [dict get $table $counterpart $figure] 0]}]
                append header " [regsub { \((ns|fJ)\)$|( um2)$} $figure {}] / $library |"
                append rule " ---: |"
                append text [format " %.3f |" $ratio]
            }
        }
        dict set cells $folder $text
    }
    return [list $header $rule $cells]
}

proc study::main {argv} {
    set comparison ""
    set sensitivity ""
    set table_only 0
    while {[lindex $argv 0] in {-compare -sensitivity -table-only}} {
        switch -- [lindex $argv 0] {
            -compare { set comparison [lindex $argv 1]; set argv [lrange $argv 2 end] }
            -sensitivity { set sensitivity [lindex $argv 1]; set argv [lrange $argv 2 end] }
            -table-only { set table_only 1; set argv [lrange $argv 1 end] }
        }
    }
    if {!$table_only && $sensitivity eq ""} {
        fail "no -sensitivity folder: the pick among equal sites needs the W scores"
    }
    set split [lsearch -exact $argv --]
    if {[llength $argv] < 3 || $split < 1} {
        puts stderr "usage: tclsh flow/study/table.tcl ?-compare TABLE? ?-sensitivity DIR? ?-table-only? OUT CORNER=LIBERTY ... -- VARIANT ..."
        exit 2
    }
    set out [lindex $argv 0]
    set libraries [dict create]
    foreach arg [lrange $argv 1 [expr {$split - 1}]] {
        if {![regexp {^([^=]+)=(.+)$} $arg -> corner path]} {
            fail "argument '$arg' is not CORNER=LIBERTY"
        }
        if {$corner ni [template::get corners]} {
            fail "corner $corner is not one of the template's ([template::get corners])"
        }
        if {[catch {liberty::read $path} library]} {
            fail "$corner: $library"
        }
        dict set libraries $corner $library
    }
    foreach corner [template::get corners] {
        if {![dict exists $libraries $corner]} {
            fail "no Liberty file for corner $corner"
        }
    }
    set variants [lrange $argv [expr {$split + 1}] end]
    if {[llength $variants] == 0} {
        fail "no variant to tabulate"
    }
    set transition [template::get study_input_transition]
    set loads [template::get study_output_loads]
    set rows {}
    set misses 0
    foreach folder $variants {
        set cell [cells::read $folder]
        if {![dict exists [cells::definition $folder] variant_of]} {
            fail "$folder is not a variant"
        }
        if {[catch {bound::of $folder} bound]} {
            fail "$folder: $bound"
        }
        set row [dict create folder $folder name [dict get $cell name] base [dict get [cells::definition $folder] variant_of] \
            sites [dict get $cell sites] bound [dict get $bound sites] \
            area [expr {[dict get $cell sites] * [template::get site_width] * [template::get row_height]}]]
        if {[dict get $row sites] < [dict get $row bound]} {
            fail "[dict get $row name] has [dict get $row sites] sites, fewer than its area-optimal bound [dict get $row bound]: the bound's derivation is wrong"
        }
        foreach corner [template::get corners] {
            foreach load $loads {
                if {[catch {dcell [dict get $libraries $corner] [dict get $cell name] $transition $load} d]} {
                    fail "$corner: $d"
                }
                dict set row dcell $corner $load $d
            }
        }
        lappend rows $row
    }

    if {$sensitivity ne ""} {
        set rows [sensitivity $sensitivity $rows]
    }
    set header "| variant | sites | area um2 | area-optimal sites | meets it |"
    set rule "| --- | ---: | ---: | ---: | --- |"
    foreach corner [template::get corners] {
        foreach load $loads {
            append header " D_cell $corner, $load pF (ns) | arc |"
            append rule " ---: | --- |"
        }
    }
    set notes [list "D_cell: worst arc delay after extraction, input transition $transition ns."]
    if {$sensitivity ne ""} {
        append header " top three sensitive pairs (S ps, W) | W score |"
        append rule " --- | ---: |"
        lappend notes "Sensitive pairs and W score: the sensitivity flow ($sensitivity, make sensitivity) at [template::get sensitivity_corner], [template::get sensitivity_input_transition] ns and [template::get sensitivity_output_load] pF; the W score weighs the variant's coupling (fF) by its base's anchor's W, the base's first variant."
    }
    if {$comparison ne ""} {
        lassign [comparison $comparison $variants] compare_header compare_rule compare_cells
        append header $compare_header
        append rule $compare_rule
        lappend notes "Comparison columns: each figure over the kit counterpart's (hd sky130_fd_sc_hd, hs sky130hs), from the comparison table $comparison (make compare): area, D_cell at the larger load, energy drawn from VPWR per output transition."
    }
    set lines [concat $notes [list "" $header $rule]]
    foreach row $rows {
        set meets [expr {[dict get $row sites] <= [dict get $row bound] ? "yes" : "no: [expr {[dict get $row sites] - [dict get $row bound]}] over"}]
        set line [format "| %s | %d | %.4f | %d | %s |" [dict get $row name] [dict get $row sites] [dict get $row area] [dict get $row bound] $meets]
        foreach corner [template::get corners] {
            foreach load $loads {
                lassign [dict get $row dcell $corner $load] value arc
                append line [format " %.4f | %s |" $value $arc]
            }
        }
        if {$sensitivity ne ""} {
            append line [format " %s | %.4f |" [dict get $row top3] [dict get $row wscore]]
        }
        if {$comparison ne ""} {
            append line [dict get $compare_cells [dict get $row folder]]
        }
        lappend lines $line
    }
    lappend lines ""
    foreach row $rows {
        if {[dict get $row sites] > [dict get $row bound]} {
            lappend lines "MISS study [dict get $row name]: [dict get $row sites] sites, the area-optimal site count is [dict get $row bound]"
            incr misses
        }
    }
    set failed 0
    foreach base [lsort -unique [lmap row $rows {dict get $row base}]] {
        if {$sensitivity eq ""} continue
        set group [lmap row $rows {expr {[dict get $row base] eq $base ? $row : [continue]}}]
        set chosen [pick $group [lindex [template::get corners] 0] [lindex $loads end]]
        set named [dict get [cells::read $base] layout]
        set tied [lmap row $group {
            expr {$row ne $chosen && [dict get $row sites] == [dict get $chosen sites]
                && [dict get $row wscore] == [dict get $chosen wscore] ? [dict get $row name] : [continue]}
        }]
        if {[llength $tied] > 0} {
            set reason [format "fewest sites (%d), a W score (%.4f, under imsac__%s's W) equal to %s's, then the lower D_cell at %s and %s pF" \
                [dict get $chosen sites] [dict get $chosen wscore] [dict get $chosen anchor] [join $tied ", "] \
                [lindex [template::get corners] 0] [lindex $loads end]]
        } else {
            set reason [format "fewest sites (%d), then the least W score (%.4f, under imsac__%s's W)" \
                [dict get $chosen sites] [dict get $chosen wscore] [dict get $chosen anchor]]
        }
        if {$named eq [dict get $chosen folder]} {
            lappend lines "pick imsac__$base: [dict get $chosen name] ($reason); cells/$base/cell.tcl names it"
        } elseif {$table_only} {
            lappend lines "pick imsac__$base: [dict get $chosen name] ($reason); cells/$base/cell.tcl names $named (make study judges the pick)"
        } else {
            lappend lines "FAIL study: imsac__$base is drawn as $named, but the pick is [dict get $chosen folder] ($reason)"
            set failed 1
        }
    }
    set text [join $lines \n]\n
    puts -nonewline $text
    file mkdir [file dirname $out]
    set f [open $out w]
    puts -nonewline $f $text
    close $f
    if {$failed} { exit 1 }
    if {$table_only} {
        puts "study: [llength $rows] variants tabulated, the pick not judged (-table-only)"
    } else {
        puts "PASS study: [llength $rows] variants tabulated, $misses over their area-optimal site count (listed)"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    study::main $argv
}
