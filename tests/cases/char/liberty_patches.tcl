# Test helper: writes the planted Liberty patches of tests/char.test.tcl
# (deliberate test bugs) against the committed lib/, since each holds
# lines, and some values, of those files: run it from the tree's root
# whenever lib/ is regenerated (make library-lib), and commit the patches
# with the new lib/.
# usage: tclsh tests/cases/char/liberty_patches.tcl
# Each patch is one edit of one committed file, written with diff -u; its
# first lines say it is a deliberate test bug and what it changes.

source flow/liberty.tcl
package require fileutil

# The lines of a committed Liberty file and its parsed library group.
proc library {corner} {
    set path lib/imsac__$corner.lib
    return [list [split [fileutil::cat $path] \n] [liberty::read $path]]
}

# The timing group of CELL with related pin RELATED and sense SENSE on PIN.
proc timing {library cell pin related sense} {
    set pin_group [liberty::group [liberty::group $library cell $cell] pin $pin]
    foreach group [liberty::groups $pin_group timing] {
        if {[liberty::attribute $group related_pin] eq $related
                && [liberty::attribute $group timing_sense] eq $sense} {
            return $group
        }
    }
    error "lib: $cell $related->$pin has no $sense timing group"
}

# Index (from 0) in LINES of the first line at or after the group's line
# that matches PATTERN.
proc line_of {lines group pattern} {
    for {set i [expr {[dict get $group line] - 1}]} {$i < [llength $lines]} {incr i} {
        if {[regexp $pattern [lindex $lines $i]]} {
            return $i
        }
    }
    error "no line matching '$pattern' after line [dict get $group line]"
}

# Halve the entry of TABLE (a table group) at (TRANSITION, LOAD): returns
# the new lines and the old and new values.
proc halve {lines table transition load} {
    set parsed [liberty::table $table]
    set row [liberty::index_position [dict get $parsed index_1] $transition]
    set column [liberty::index_position [dict get $parsed index_2] $load]
    set i [expr {[line_of $lines $table {values \(}] + $row}]
    set line [lindex $lines $i]
    regexp {^(\s*(?:values \()?")([^"]*)(".*)$} $line -> head numbers tail
    set values [split $numbers ,]
    set old [string trim [lindex $values $column]]
    set new [format %.6g [expr {$old / 2.0}]]
    lset values $column [string cat [expr {$column == 0 ? "" : " "}] $new]
    return [list [lreplace $lines $i $i "$head[join $values ,]$tail"] $old $new]
}

# TEXT in lines of at most 75 characters.
proc wrap {text} {
    set lines {}
    set current ""
    foreach word [split [string map {\n " "} $text] " "] {
        if {$current ne "" && [string length "$current $word"] > 75} {
            lappend lines $current
            set current $word
        } else {
            set current [string trim "$current $word"]
        }
    }
    lappend lines $current
    return [join $lines \n]
}

proc write_patch {name corner header lines} {
    set path lib/imsac__$corner.lib
    set scratch [file join build tests liberty_patches]
    file mkdir $scratch
    set edited [file join $scratch $name.lib]
    fileutil::writeFile $edited [join $lines \n]
    # diff exits 1 when the files differ.
    catch {exec diff -u --label a/$path --label b/$path $path $edited} diff options
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 1} {
        error "$name: the edit changed nothing or diff failed: $diff"
    }
    regsub {\nchild process exited abnormally$} $diff {} diff
    fileutil::writeFile tests/cases/char/$name.patch "[wrap $header]\n$diff\n"
    puts "wrote tests/cases/char/$name.patch"
}

# inv_1, tt: cell_rise at re-simulation point 1 halved.
lassign [library tt_025C_1v80] lines library
set table [lindex [liberty::groups [timing $library imsac__inv_1 Y A negative_unate] cell_rise] 0]
lassign [halve $lines $table 0.1225 0.007071] edited old new
write_patch halved_delay tt_025C_1v80 "Deliberate test bug: cell_rise of imsac__inv_1 A->Y at tt_025C_1v80, input
transition 0.1225 ns and load 0.007071 pF (re-simulation point 1), halved
from $old to $new ns in the committed Liberty. The re-simulation gate
(make resim) must catch it." $edited

# inv_1, tt: the sense of A->Y.
set group [timing $library imsac__inv_1 Y A negative_unate]
set i [line_of $lines $group {timing_sense : "negative_unate";}]
write_patch swapped_sense tt_025C_1v80 "Deliberate test bug: the timing_sense of imsac__inv_1 A->Y at tt_025C_1v80
reads positive_unate instead of negative_unate. The re-simulation gate
(make resim) must catch it." [lreplace $lines $i $i [string map {negative_unate positive_unate} [lindex $lines $i]]]

# fa_mirror_1, tt: the tables of SUM's two senses from A swapped (each
# group's timing_sense names the other's tables).
set positive [line_of $lines [timing $library imsac__fa_mirror_1 SUM A positive_unate] {timing_sense :}]
set negative [line_of $lines [timing $library imsac__fa_mirror_1 SUM A negative_unate] {timing_sense :}]
set edited [lreplace $lines $positive $positive [string map {positive_unate negative_unate} [lindex $lines $positive]]]
set edited [lreplace $edited $negative $negative [string map {negative_unate positive_unate} [lindex $lines $negative]]]
write_patch fa_swapped_senses tt_025C_1v80 "Deliberate test bug: the two timing groups of imsac__fa_mirror_1 A->SUM at
tt_025C_1v80 swap their timing_sense, so that each sense holds the other's
tables. The re-simulation gate (make resim) must catch it." $edited

# inv_1, ss: cell_rise and cell_fall of A->Y swap names.
lassign [library ss_100C_1v60] lines library
set group [timing $library imsac__inv_1 Y A negative_unate]
set rise [line_of $lines $group {cell_rise \(}]
set fall [line_of $lines $group {cell_fall \(}]
set edited [lreplace $lines $rise $rise [string map {cell_rise cell_fall} [lindex $lines $rise]]]
set edited [lreplace $edited $fall $fall [string map {cell_fall cell_rise} [lindex $lines $fall]]]
write_patch swapped_edge ss_100C_1v60 "Deliberate test bug: the cell_rise and cell_fall tables of imsac__inv_1
A->Y at ss_100C_1v60 swap names (a rise/fall swap). The re-simulation gate
(make resim) must catch it." $edited

# inv_1, ss: cell_leakage_power set to the largest state's leakage.
set cell [liberty::group $library cell imsac__inv_1]
set leakages [lmap group [liberty::groups $cell leakage_power] {liberty::attribute $group value}]
set largest [lindex [lsort -real -decreasing $leakages] 0]
set i [line_of $lines $cell {cell_leakage_power :}]
regexp {cell_leakage_power : ([^;]+);} [lindex $lines $i] -> mean
write_patch leakage_max ss_100C_1v60 "Deliberate test bug: cell_leakage_power of imsac__inv_1 at ss_100C_1v60
holds the largest state's leakage ($largest nW) instead of the mean over the
states ($mean nW). The re-simulation gate (make resim) must catch it." \
    [lreplace $lines $i $i [regsub {: [^;]+;} [lindex $lines $i] ": $largest;"]]

# fa_mirror_1, ss: cell_rise of A->SUM negative_unate at point 1 halved.
set table [lindex [liberty::groups [timing $library imsac__fa_mirror_1 SUM A negative_unate] cell_rise] 0]
lassign [halve $lines $table 0.1225 0.007071] edited old new
write_patch fa_halved_delay ss_100C_1v60 "Deliberate test bug: cell_rise of imsac__fa_mirror_1 A->SUM negative_unate
at ss_100C_1v60, input transition 0.1225 ns and load 0.007071 pF
(re-simulation point 1), halved from $old to $new ns in the committed
Liberty. The re-simulation gate (make resim) must catch it." $edited

# fa_tg_1, tt: the tables of SUM's two senses from CIN swapped (each
# group's timing_sense names the other's tables). CIN reaches sumb through
# a transmission gate in one sense and through the inverter cbar in the
# other, so the two groups' tables differ.
lassign [library tt_025C_1v80] lines library
set positive [line_of $lines [timing $library imsac__fa_tg_1 SUM CIN positive_unate] {timing_sense :}]
set negative [line_of $lines [timing $library imsac__fa_tg_1 SUM CIN negative_unate] {timing_sense :}]
set edited [lreplace $lines $positive $positive [string map {positive_unate negative_unate} [lindex $lines $positive]]]
set edited [lreplace $edited $negative $negative [string map {negative_unate positive_unate} [lindex $lines $negative]]]
write_patch fa_tg_swapped_senses tt_025C_1v80 "Deliberate test bug: the two timing groups of imsac__fa_tg_1 CIN->SUM at
tt_025C_1v80 swap their timing_sense, so that each sense holds the other's
tables. The re-simulation gate (make resim) must catch it." $edited

# fa_tg_1, ss: cell_fall of CIN->COUT at point 1 halved.
lassign [library ss_100C_1v60] lines library
set table [lindex [liberty::groups [timing $library imsac__fa_tg_1 COUT CIN positive_unate] cell_fall] 0]
lassign [halve $lines $table 0.1225 0.007071] edited old new
write_patch fa_tg_halved_delay ss_100C_1v60 "Deliberate test bug: cell_fall of imsac__fa_tg_1 CIN->COUT positive_unate
at ss_100C_1v60, input transition 0.1225 ns and load 0.007071 pF
(re-simulation point 1), halved from $old to $new ns in the committed
Liberty. The re-simulation gate (make resim) must catch it." $edited

# fa_mirror_1, tt: cell_rise of B->COUT at point 1 halved, the only entry
# of that arc the bench runs; A's arcs and the ss file stay as committed.
lassign [library tt_025C_1v80] lines library
set table [lindex [liberty::groups [timing $library imsac__fa_mirror_1 COUT B positive_unate] cell_rise] 0]
lassign [halve $lines $table 0.1225 0.007071] edited old new
write_patch fa_b_cout_halved tt_025C_1v80 "Deliberate test bug: cell_rise of imsac__fa_mirror_1 B->COUT positive_unate
at tt_025C_1v80, input transition 0.1225 ns and load 0.007071 pF
(re-simulation point 1), halved from $old to $new ns in the committed
Liberty; every other entry stays as committed. The re-simulation gate
(make resim) must catch it while A's arcs pass." $edited
