# The sensitivity flow's tables for one adder and its variants, from the
# sessions' scores (flow/sensitivity/session.tcl):
# - each variant's W table (DIR/<variant>/wtable.md): the pairs of positive
#   S, largest first, with their coupling, S and W;
# - the rank study (OUT): Spearman's rank correlation of S between each two
#   variants, over the pairs both sessions ran (nets matched by the
#   schematic's names, which label the variants' internal nets alike), and
#   the top-10 capture over each ordered reference-target pair of variants,
#   beside the coupling-sensitivity paper's figures (section 2.2), which are
#   context, not targets; each variant's W score under the anchor's W
#   (weights::wscore; the anchor is the base's first variant), which the
#   study table's pick reads; and the sessions' time.
#
# usage: tclsh flow/sensitivity/report.tcl OUT DIR VARIANT ...
#   DIR holds <variant>/scores.txt and <variant>/netlist.spice
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tech template.tcl]
source [file join $root flow cells.tcl]
source [file join $root flow sensitivity weights.tcl]
package require fileutil

namespace eval report {}

proc report::fail {message} {
    puts "FAIL sensitivity report: $message"
    exit 1
}

proc report::pair_name {row} {
    return "[dict get $row n]-[dict get $row m]"
}

proc report::main {argv} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh flow/sensitivity/report.tcl OUT DIR VARIANT ..."
        exit 2
    }
    set variants [lassign $argv out dir]
    set data [dict create]
    foreach variant $variants {
        if {[catch {cells::read $variant} cell]} { fail $cell }
        if {[catch {weights::read_scores [file join $dir $variant scores.txt]} scores]} { fail "$variant: $scores" }
        if {[dict get $scores cell] ne [dict get $cell name]} {
            fail "$variant: [file join $dir $variant scores.txt] holds [dict get $scores cell]"
        }
        if {[catch {weights::couplings [file join $dir $variant netlist.spice] $cell} couplings]} {
            fail "$variant: $couplings"
        }
        set table [weights::table $scores]
        dict set data $variant [dict create scores $scores table $table couplings $couplings]
        fileutil::writeFile [file join $dir $variant wtable.md] [weights::wtable $scores $table]
    }

    set anchor [lindex $variants 0]
    set base [dict get [cells::definition $anchor] variant_of]
    set lines [list "# Sensitivity rank study: imsac__$base" "" \
        "Anchor (whose W scores every variant): imsac__$anchor. W score: the sum over the anchor's W table of W(n,m) x the variant's coupling between n and m (fF)." "" \
        "| variant | D_base ns | screened nets | pairs run | positive | runs | session s | top three pairs (S ps, W) | W score |" \
        "| --- | ---: | --- | ---: | ---: | ---: | ---: | --- | ---: |"]
    set anchor_table [dict get $data $anchor table]
    foreach variant $variants {
        dict with data $variant {}
        set top [join [lmap row [lrange $table 0 2] {format "%s (%.3f, %d)" [pair_name $row] [dict get $row S] [dict get $row W]}] {; }]
        lappend lines [format "| imsac__%s | %.4f | %s | %d | %d | %d | %.1f | %s | %.4f |" $variant [dict get $scores base] \
            [join [dict get $scores screened] {, }] [dict size [dict get $scores pairs]] [llength $table] \
            [dict get $scores runs] [dict get $scores seconds] $top [weights::wscore $anchor_table $couplings]]
    }
    lappend lines ""
    set rhos {}
    set captures {}
    set spearman_lines {}
    foreach a $variants {
        foreach b $variants {
            if {$a eq $b} continue
            set ta [dict get $data $a table]
            set tb [dict get $data $b table]
            if {[catch {weights::capture $ta $tb} capture]} { fail "$a: $capture" }
            lappend captures $capture
            lappend lines [format "Top-%d capture, reference imsac__%s, target imsac__%s: %.2f %%" \
                [template::get sensitivity_top_pairs] $a $b [expr {100 * $capture}]]
            if {[string compare $a $b] > 0} continue
            set pa [dict get $data $a scores pairs]
            set pb [dict get $data $b scores pairs]
            set common [lmap pair [lsort -dictionary [dict keys $pa]] {expr {[dict exists $pb $pair] ? $pair : [continue]}}]
            if {[catch {weights::spearman [lmap p $common {dict get $pa $p S}] [lmap p $common {dict get $pb $p S}]} rho]} {
                fail "imsac__$a, imsac__$b: $rho"
            }
            lappend rhos $rho
            lappend spearman_lines [format "Spearman's rank correlation of S, imsac__%s and imsac__%s, over the %d pairs both ran: %.3f" $a $b [llength $common] $rho]
        }
    }
    lappend lines {*}$spearman_lines
    set mean_rho [expr {[tcl::mathop::+ {*}$rhos] / [llength $rhos]}]
    set mean_capture [expr {100 * [tcl::mathop::+ {*}$captures] / [llength $captures]}]
    lappend lines "" [format "Mean Spearman %.3f (the coupling-sensitivity paper, section 2.2: 0.898 over ASAP7 cells); mean top-%d capture %.2f %% (the paper: 98.06 %% for combinational cells). Context, not targets." \
        $mean_rho [template::get sensitivity_top_pairs] $mean_capture]
    set text [join $lines \n]\n
    file mkdir [file dirname $out]
    fileutil::writeFile $out $text
    puts -nonewline $text
    puts "PASS sensitivity report imsac__$base: [llength $variants] variants"
}

report::main $argv
