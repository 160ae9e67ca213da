# Sizing sweep of the adders' inner stages (make sizing; issue 14, item 4).
# Not part of CI.
#
# Each point is the library cell's re-simulation extraction
# (build/resim/extract/imsac__<cell>.spice: Magic, coupling kept) with the
# widths of chosen devices substituted: the drawn layout's extraction, not
# a redraw at each width. Each extracted device is matched to one device of
# the hand-written CDL (cells/<cell>/imsac__<cell>.cdl) by model, gate net,
# source/drain nets (either order) and body; its stage is that of the first
# entry of `stages` whose nets hold one of its source/drain nets:
#   output  the output inverters (drain COUT or SUM): imsac__inv_1's widths
#           (its CDL), in every point;
#   carry   the carry stage: the point's carry nfet width, pfets
#           sizing_pfet_ratio times it;
#   sum     the sum stage: the point's sum nfet width, pfets likewise;
#   held    any other device (fa_tg_1's input inverters, its p multiplexer
#           and pbar inverter): as drawn.
# A changed device keeps its diffusion's length along the channel and its
# share of a shared diffusion: ad and as scale with W. Magic gives each
# terminal pd = share x (2 W + 2 Ldiff) and ad = share x W x Ldiff, so
# 2 ad / W (the part along the channel, held) is taken off pd and the rest
# (the part across, 2 share W) scales with W; likewise ps. Coupling and
# wiring capacitances stay as extracted.
#
# usage: tclsh flow/study/sizing.tcl cells | points
#        tclsh flow/study/sizing.tcl netlist CELL POINT EXTRACTED OUT
#   netlist  writes the point's netlist; prints one CHANGED line per device
#            whose width it changed, then a summary line; "FAIL sizing ..."
#            and exit 1 on a device it cannot place
# The report is flow/study/sizing_report.tcl's.

set sizing_root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $sizing_root tech template.tcl]
package require fileutil

namespace eval sizing {
    # cell -> stage -> the source/drain nets (CDL names) that place a device
    # in it; the first stage that holds one of a device's nets takes it.
    variable stages {
        fa_mirror_1 {output {COUT SUM} carry {cbar nc1 nc2 pc1 pc2} sum {sbar ns1 ns2 ns3 ps1 ps2 ps3}}
        fa_tg_1     {output {COUT SUM} carry {coutb} sum {sumb}}
        ha_1        {output {COUT SUM} carry {nab n1} sum {xn n2 p1}}
    }
}

proc sizing::fail {message} {
    puts "FAIL sizing $message"
    exit 1
}

proc sizing::cells {} {
    variable stages
    return [dict keys $stages]
}

proc sizing::points {} {
    set points {}
    foreach carry [template::get sizing_nfet_widths] {
        foreach sum [template::get sizing_nfet_widths] {
            lappend points carry${carry}_sum$sum
        }
    }
    return $points
}

# dict carry W sum W (nfet widths, um) of a point's name.
proc sizing::point_widths {point} {
    if {![regexp {^carry([0-9.]+)_sum([0-9.]+)$} $point -> carry sum]
            || ![string is double -strict $carry] || ![string is double -strict $sum]} {
        error "'$point' is no point carryW_sumW"
    }
    return [dict create carry $carry sum $sum]
}

# The devices of a CDL or an extracted netlist: list of dicts name d g s b
# model params (params: the key=value words, in order).
proc sizing::devices {text} {
    set devices {}
    foreach line [split $text \n] {
        if {![regexp {^X\S+\s} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6 || ![string match sky130_fd_pr__* [lindex $words 5]]} {
            error "device line not read: $line"
        }
        set params [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([a-z]+)=(\S+)$} $word -> key value]} {
                error "device parameter '$word' not read: $line"
            }
            dict set params $key $value
        }
        lassign $words name d g s b model
        lappend devices [dict create name $name d $d g $g s $s b $b model $model params $params line $line]
    }
    return $devices
}

proc sizing::signature {device} {
    dict with device {
        return [list [regsub {^sky130_fd_pr__} $model ""] $g [lsort [list $d $s]] $b]
    }
}

proc sizing::describe {device} {
    lassign [signature $device] model gate channel body
    return "$model gate $gate, channel [join $channel { }]"
}

proc sizing::stage {cell device} {
    variable stages
    dict for {stage nets} [dict get $stages $cell] {
        if {[dict get $device d] in $nets || [dict get $device s] in $nets} {
            return $stage
        }
    }
    return held
}

# The output stage's nfet and pfet widths: the template's wide columns,
# imsac__inv_1's widths, at which the layouts draw every _1 output stage.
proc sizing::output_widths {} {
    return [dict create nfet [template::get wide_nfet_width] pfet [template::get wide_pfet_width]]
}

# The width a device of STAGE takes at POINT, or "" (held).
proc sizing::target {stage model point inv} {
    set kind [expr {[string match *nfet* $model] ? "nfet" : "pfet"}]
    switch -- $stage {
        output { return [dict get $inv $kind] }
        carry - sum {
            set w [dict get [point_widths $point] $stage]
            if {$kind eq "pfet"} {
                set w [expr {$w * [template::get sizing_pfet_ratio]}]
            }
            return [format %.4g $w]
        }
        default { return "" }
    }
}

# The extracted devices matched to the CDL's: list of {extracted cdl stage}.
proc sizing::match {cell extracted cdl} {
    set by_signature [dict create]
    foreach device $cdl {
        set key [signature $device]
        if {[dict exists $by_signature $key]} {
            error "the CDL's [dict get $device name] and [dict get $by_signature $key name] are alike ([describe $device])"
        }
        dict set by_signature $key $device
    }
    set found [dict create]
    foreach device $extracted {
        dict lappend found [signature $device] $device
    }
    set matched {}
    foreach device $cdl {
        set key [signature $device]
        set stage [stage $cell $device]
        if {![dict exists $found $key]} {
            error "$stage stage: [dict get $device name] ([describe $device]) has no device in the extraction"
        }
        if {[llength [dict get $found $key]] != 1} {
            error "$stage stage: [dict get $device name] ([describe $device]) has [llength [dict get $found $key]] devices in the extraction"
        }
        lappend matched [list [lindex [dict get $found $key] 0] $device $stage]
    }
    foreach device $extracted {
        if {![dict exists $by_signature [signature $device]]} {
            error "extracted [dict get $device name] ([describe $device]) is no device of the CDL"
        }
    }
    return $matched
}

# The extracted line with width W, ad/as and pd/ps scaled (see the top).
proc sizing::resize {device w} {
    set params [dict get $device params]
    foreach key {w ad as pd ps} {
        if {![dict exists $params $key] || ![string is double -strict [dict get $params $key]]} {
            error "[dict get $device name]: no number $key in: [dict get $device line]"
        }
    }
    set w0 [dict get $params w]
    set factor [expr {double($w) / $w0}]
    set new [dict replace $params w $w]
    foreach {area perimeter} {ad pd as ps} {
        set a [dict get $params $area]
        set along [expr {2.0 * $a / $w0}]
        set across [expr {[dict get $params $perimeter] - $along}]
        if {$across <= 0} {
            error "[dict get $device name]: $perimeter [dict get $params $perimeter] leaves nothing across the channel after 2 x $area / w = $along"
        }
        dict set new $area [format %.6g [expr {$a * $factor}]]
        dict set new $perimeter [format %.6g [expr {$across * $factor + $along}]]
    }
    set words [lmap key {name d g s b model} {dict get $device $key}]
    dict for {key value} $new {
        lappend words $key=$value
    }
    return [join $words]
}

proc sizing::netlist {cell point in out} {
    variable ::sizing_root
    if {$cell ni [cells]} { fail "$cell: no stages of $cell in flow/study/sizing.tcl" }
    if {[catch {point_widths $point} message]} { fail "$cell: $message" }
    set cdl_path [file join $::sizing_root cells $cell imsac__$cell.cdl]
    foreach path [list $in $cdl_path] {
        if {![file exists $path]} { fail "$cell: $path is missing" }
    }
    set text [fileutil::cat $in]
    if {[catch {
        set inv [output_widths]
        set matched [match $cell [devices $text] [devices [fileutil::cat $cdl_path]]]
    } message]} {
        fail "$cell $point: $message"
    }
    set counts [dict create output 0 carry 0 sum 0 held 0]
    set changed {}
    set lines [dict create]
    foreach item $matched {
        lassign $item device schematic stage
        dict incr counts $stage
        set w [target $stage [dict get $device model] $point $inv]
        set w0 [dict get $device params w]
        if {$w eq "" || abs($w - $w0) < 1e-9} continue
        if {[catch {resize $device $w} line]} { fail "$cell $point: $line" }
        dict set lines [dict get $device line] $line
        lappend changed "CHANGED [dict get $device name] [dict get $schematic name] $stage [dict get $device model] w $w0 -> $w"
    }
    foreach stage {output carry sum} {
        if {[dict get $counts $stage] == 0} { fail "$cell $point: $stage stage: no device of the CDL is in it" }
    }
    set f [open $out w]
    puts $f "* $point of imsac__$cell, written by flow/study/sizing.tcl from $in:"
    puts $f "* the drawn layout's extraction with the widths of [llength $changed] devices substituted"
    puts $f "* (ad/as and the width part of pd/ps scaled with W), not a redraw"
    foreach line [split $text \n] {
        puts $f [expr {[dict exists $lines $line] ? [dict get $lines $line] : $line}]
    }
    close $f
    foreach line $changed { puts $line }
    set summary [join [lmap {stage count} $counts {string cat "$stage $count"}] ", "]
    puts "sizing netlist imsac__$cell $point: [llength $matched] devices matched to the CDL ($summary), [llength $changed] changed"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        cells { puts [sizing::cells] }
        points { puts [sizing::points] }
        netlist {
            if {[llength $argv] != 5} {
                puts stderr "usage: tclsh flow/study/sizing.tcl netlist CELL POINT EXTRACTED OUT"
                exit 2
            }
            sizing::netlist {*}[lrange $argv 1 end]
        }
        default {
            puts stderr "usage: tclsh flow/study/sizing.tcl cells | points | netlist ..."
            exit 2
        }
    }
}
