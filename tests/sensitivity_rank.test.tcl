# The sensitivity flow's rank study (flow/sensitivity/report.tcl, with
# flow/sensitivity/weights.tcl) on committed sessions of two variants of
# imsac__ha_1 (tests/cases/sensitivity/rank/): scores files in the session's
# format (ha_1_v1.txt; ha_1_v2*.txt, one for each case) and coupling
# netlists (ha_1_v1.spice, ha_1_v2.spice). Each case copies them to
# build/tests/sensitivity_rank/<case>/<variant>/, runs the report and
# checks its printed figures as fixed strings (tests/cases/study/expect.tcl).
# The figures and the refusals are checked with the variants in both
# orders (the first is the anchor, whose W scores both); the garbled files
# in one.
#
# The figures of the main pair (ha_1_v1.txt, ha_1_v2.txt), from the files'
# values by the arithmetic below (S in ps; p01..p12 are the 12 pairs both
# ran, in the files' order; ha_1_v1 also ran A-VPWR (S 0.002), ha_1_v2
# B-VPB (-0.05)):
#   ha_1_v1 S: 5.0 4.0 3.0 2.5 2.5 2.0 1.5 0.6 0.4 0.2 0.05 0.005
#     ranks (1 the least, ties the mean): 12 11 10 8.5 8.5 7 6 5 4 3 2 1
#   ha_1_v2 S: 5.0 6.0 2.0 2.0 3.0 0.5 0.8 0.03 0 0 0.07 0
#     ranks: 11 12 8.5 8.5 10 6 7 4 2 2 5 2
#   Both ranks have mean 6.5; sum of products of the deviations 129.25,
#   sums of squares 142.5 (143 less 0.5 for the tie of two) and 140.5 (143
#   less 0.5 and 2 for the tie of three): Spearman 129.25 /
#   sqrt(142.5 x 140.5) = 0.91345 (0.913). The second list ranked in the
#   opposite order gives -0.913; tcllib's own spearman-rank, which ranks
#   ties with whole numbers, printed 0.899 when run on these lists.
#   Top-10 capture: ha_1_v1 has 13 positive pairs, its top 10 p01..p10;
#   ha_1_v2 has 9 (p01..p08, p11: VPB-xn, ha_1_v1's 11th), its top all 9.
#   They share p01..p08: reference ha_1_v1 8/10 = 80.00 %, reference
#   ha_1_v2 8/9 = 88.89 %, mean 84.44 %. The least 10 of ha_1_v1 (its 4th
#   to 13th) share 6 with ha_1_v2: 60.00 % as reference, 6/9 = 66.67 % as
#   target.
#   W (buckets at 0.01, 0.1, 1 ps) times the netlists' coupling (fF):
#   under ha_1_v1's W, ha_1_v1 4x0.5 + 4x0.2 + 4x0.3 + 2x0.6 + 1x1 + 1x0.1
#   = 6.3 and ha_1_v2 4x0.3 + 4x0.4 + 2x0.5 + 1x2 = 5.8; under ha_1_v2's
#   W (no A-B, no A-VPWR), 5.2 and 3.8.

set rank_scratch build/tests/sensitivity_rank
set rank_cases tests/cases/sensitivity/rank

# TEXT as one word of bash.
proc rank_quote {text} {
    return '[string map [list ' '\\''] $text]'
}

# Report on ha_1_v1.txt and ha_1_v2SET.txt with the variants in ORDER,
# after the bash commands GARBLE (run in the case's folder, $d); then each
# of EXPECTED must be in the printed output.
proc rank_run {name set order {expected {}} {garble {}}} {
    set d $::rank_scratch/$name
    set command "d=$d && rm -rf \$d && mkdir -p \$d/ha_1_v1 \$d/ha_1_v2"
    append command " && cp $::rank_cases/ha_1_v1.txt \$d/ha_1_v1/scores.txt && cp $::rank_cases/ha_1_v2$set.txt \$d/ha_1_v2/scores.txt"
    foreach variant {ha_1_v1 ha_1_v2} {
        append command " && cp $::rank_cases/$variant.spice \$d/$variant/netlist.spice"
    }
    if {$garble ne ""} {
        append command " && $garble"
    }
    append command " && { tclsh flow/sensitivity/report.tcl \$d/rank.md \$d $order > \$d.out; status=\$?; cat \$d.out; test \$status -eq 0; }"
    foreach text $expected {
        append command " && tclsh tests/cases/study/expect.tcl \$d.out [rank_quote $text]"
    }
    return $command
}

# A regexp that matches TEXT as it stands (Tcl's ***= director).
proc rank_literal {text} {
    return "***=$text"
}

proc rank_capture {reference target percent} {
    return "Top-10 capture, reference imsac__$reference, target imsac__$target: $percent %"
}
proc rank_spearman {count rho} {
    return "Spearman's rank correlation of S, imsac__ha_1_v1 and imsac__ha_1_v2, over the $count pairs both ran: $rho"
}
proc rank_means {rho percent} {
    return "Mean Spearman $rho (the coupling-sensitivity paper, section 2.2: 0.898 over ASAP7 cells); mean top-10 capture $percent %"
}

set rank_orders {v1_first {ha_1_v1 ha_1_v2} v2_first {ha_1_v2 ha_1_v1}}

# ---- the main pair: unequal rankings with ties, both orders ------------------
set rank_main [list [rank_capture ha_1_v1 ha_1_v2 80.00] [rank_capture ha_1_v2 ha_1_v1 88.89] \
    [rank_spearman 12 0.913] [rank_means 0.913 84.44]]
set rank_rows {
    v1_first {
        {| imsac__ha_1_v1 | 0.3800 | nab, xn, B, VPWR, A, VGND, VPB | 13 | 13 | 22 | 12.5 | nab-xn (5.000, 4); B-nab (4.000, 4); B-xn (3.000, 4) | 6.3000 |}
        {| imsac__ha_1_v2 | 0.3800 | nab, xn, B, VPWR, A, VGND, VPB | 13 | 9 | 22 | 11.5 | B-nab (6.000, 4); nab-xn (5.000, 4); VPWR-xn (3.000, 4) | 5.8000 |}
    }
    v2_first {
        {| imsac__ha_1_v2 | 0.3800 | nab, xn, B, VPWR, A, VGND, VPB | 13 | 9 | 22 | 11.5 | B-nab (6.000, 4); nab-xn (5.000, 4); VPWR-xn (3.000, 4) | 3.8000 |}
        {| imsac__ha_1_v1 | 0.3800 | nab, xn, B, VPWR, A, VGND, VPB | 13 | 13 | 22 | 12.5 | nab-xn (5.000, 4); B-nab (4.000, 4); B-xn (3.000, 4) | 5.2000 |}
    }
}
dict for {order variants} $rank_orders {
    case sensitivity.rank.unequal.$order [rank_run unequal.$order "" $variants \
        [concat $rank_main [dict get $rank_rows $order]]]
}

# Planted bugs (tests/cases/sensitivity/rank/*.patch), each caught by the
# main pair in both orders at the first figure it changes.
set rank_faults [dict create \
    spearman_reversed [rank_spearman 12 0.913] \
    ties_whole [rank_spearman 12 0.913] \
    table_ascending [rank_capture ha_1_v1 ha_1_v2 80.00] \
    capture_reference_least [rank_capture ha_1_v1 ha_1_v2 80.00] \
    capture_target_least [rank_capture ha_1_v2 ha_1_v1 88.89]]
dict for {fault lacks} $rank_faults {
    dict for {order variants} $rank_orders {
        case sensitivity.rank.fault.$fault.$order -copy -patch sensitivity/rank/$fault.patch -expect fail \
            -match [rank_literal "FAIL expect.tcl: the output lacks '$lacks'"] \
            [rank_run fault.$fault.$order "" $variants $rank_main]
    }
}

# ---- limits of the capture and of Spearman's correlation ---------------------
# ha_1_v2_all.txt: the same top 10 as ha_1_v1 in the opposite order, its
# 11th to 13th below them: 100 % both ways. Ranks over the 12 pairs
# 3 4 5 6 7 8 9 10 11 12 2 1: products of deviations -21.5, sums of squares
# 142.5 and 143: -0.151.
# ha_1_v2_none.txt: positive only on p11, p12 (ha_1_v1's 11th and 12th)
# and B-VPB: 0 % both ways, from a reference of 3 positive pairs. Ranks
# 1 2 3 4 5 8 8 8 8 8 12 11: -131.5 / sqrt(142.5 x 133) = -0.955.
# ha_1_v2_few.txt: positive only on p01, p02 and p11: reference ha_1_v2
# 2/3 = 66.67 % (over all its 3 positive pairs), reference ha_1_v1
# 2/10 = 20.00 %. Ranks 11 12 5.5 5.5 1 5.5 5.5 5.5 5.5 5.5 10 5.5:
# 30.25 / sqrt(142.5 x 101) = 0.252.
set rank_limits {
    capture_all {_all {100.00 100.00} 12 -0.151 100.00}
    capture_none {_none {0.00 0.00} 12 -0.955 0.00}
    capture_few {_few {20.00 66.67} 12 0.252 43.33}
}
# Spearman's correlation needs 3 pairs both ran: ha_1_v2_three.txt ran 3
# of ha_1_v1's (p01..p03, S 1.0 2.0 0.5 against 5.0 4.0 3.0; ranks 2 3 1
# against 3 2 1: 1 / sqrt(2 x 2) = 0.500) and B-VPB; capture 3/10 and 3/4.
# ha_1_v2_one.txt: one positive pair (p03, ha_1_v1's 3rd), the least that
# a reference may have: 1/10 and 1/1; ranks 2 1 3 against 3 2 1: -0.500.
lappend rank_limits \
    spearman_three {_three {30.00 75.00} 3 0.500 52.50} \
    one_positive {_one {10.00 100.00} 3 -0.500 55.00}
dict for {name limit} $rank_limits {
    lassign $limit set percents count rho mean
    dict for {order variants} $rank_orders {
        case sensitivity.rank.$name.$order [rank_run $name.$order $set $variants \
            [list [rank_capture ha_1_v1 ha_1_v2 [lindex $percents 0]] [rank_capture ha_1_v2 ha_1_v1 [lindex $percents 1]] \
                [rank_spearman $count $rho] [rank_means $rho $mean]]]
    }
}

# Just past them: 2 pairs both ran (ha_1_v2_two.txt); every S of ha_1_v2
# over the pairs both ran equal (ha_1_v2_flat.txt, all 0: no rank order);
# a reference with no positive pair (ha_1_v2_nopos.txt).
set rank_refusals {
    spearman_two {_two {FAIL sensitivity report: imsac__ha_1_v1, imsac__ha_1_v2: Spearman's correlation needs two lists of one length, at least 3 (2, 2)}}
    spearman_flat {_flat {FAIL sensitivity report: imsac__ha_1_v1, imsac__ha_1_v2: Spearman's correlation is undefined over a list whose values are all equal (0.0)}}
    no_positive {_nopos {FAIL sensitivity report: ha_1_v2: the reference has no positive pair}}
}
dict for {name refusal} $rank_refusals {
    lassign $refusal set line
    dict for {order variants} $rank_orders {
        case sensitivity.rank.$name.$order -expect fail -match [rank_literal $line] \
            [rank_run $name.$order $set $variants]
    }
}

# ---- inputs removed or garbled (ha_1_v2's copy of the main pair's file) -----
# Its lines: 1 the cell, 2 every, 3 base, 4-10 nets, 11 screened, 12-24
# pairs (23: A-B), 25 runs.
set rank_garbles {
    missing {rm $d/ha_1_v2/scores.txt}
        {$d/ha_1_v2/scores.txt is missing}
    short {sed -i '/^runs /d' $d/ha_1_v2/scores.txt}
        {$d/ha_1_v2/scores.txt has no 'runs' line: the session did not end}
    runs_cut {sed -i 's/^runs 22 seconds 11.5$/runs 22/' $d/ha_1_v2/scores.txt}
        {$d/ha_1_v2/scores.txt line 25: cannot read 'runs 22'}
    unreadable {sed -i 's/^\(pair A B .* rise\) when A. S .*/\1/' $d/ha_1_v2/scores.txt}
        "\$d/ha_1_v2/scores.txt line 23: cannot read 'pair A B caps 1 C 2.0e-15 D 3.8000000000e-10 arc \{B fall->SUM rise'"
    s_inf {sed -i 's/^\(pair A B .*\) S .*/\1 S inf/' $d/ha_1_v2/scores.txt}
        {$d/ha_1_v2/scores.txt line 23: no number S in 'pair A B caps 1 C 2.0e-15 D 3.8000000000e-10 arc {B fall->SUM rise when A} S inf'}
    s_nan {sed -i 's/^\(pair A B .*\) S .*/\1 S nan/' $d/ha_1_v2/scores.txt}
        {$d/ha_1_v2/scores.txt line 23: no number S in 'pair A B caps 1 C 2.0e-15 D 3.8000000000e-10 arc {B fall->SUM rise when A} S nan'}
    other_cell {sed -i '1s/imsac__ha_1_v2 /imsac__ha_1_v1 /' $d/ha_1_v2/scores.txt}
        {$d/ha_1_v2/scores.txt holds imsac__ha_1_v1}
}
foreach {name garble refusal} $rank_garbles {
    set d $rank_scratch/garbled.$name
    case sensitivity.rank.garbled.$name -expect fail \
        -match [rank_literal "FAIL sensitivity report: ha_1_v2: [string map [list {$d} $d] $refusal]"] \
        [rank_run garbled.$name "" {ha_1_v1 ha_1_v2} {} $garble]
}
