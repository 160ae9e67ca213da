# Check the Liberty-to-Verilog function conversion against truth tables:
# each converted expression is run in Icarus over every input vector.
# usage: tclsh flow/verilog/truth.tcl CASES WORK
# CASES: lines "FUNCTION | INPUTS | BITS" (FUNCTION may hold "|"), BITS the output at each vector of
# flow/sim/vectors.tcl's order (first input leftmost, counting up); lines
# starting with # are comments.
set here [file dirname [info script]]
source [file join $here function.tcl]
source [file join $here .. sim vectors.tcl]

proc truth {cases work} {
    set f [open $cases]
    set rows {}
    foreach line [split [read $f] "\n"] {
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        # the function may hold "|" itself: the last two fields are split off
        if {![regexp {^(.*\S)\s*\|\s*([A-Za-z_][A-Za-z0-9_ ]*?)\s*\|\s*(\S+)\s*$} $line -> function inputs bits]} {
            error "$cases: line not read: '$line'"
        }
        lappend rows [list $function $inputs $bits]
    }
    close $f
    if {[llength $rows] == 0} {
        error "$cases holds no case"
    }
    file mkdir $work
    set lines [list "module imsac_truth_bench;"]
    set body {}
    set k 0
    foreach row $rows {
        lassign $row function inputs bits
        set vectors [vectors::all [llength $inputs]]
        if {[string length $bits] != [llength $vectors] || ![regexp {^[01]+$} $bits]} {
            error "$cases: '$bits' is not one bit for each of the [llength $vectors] vectors of $inputs"
        }
        lappend lines "  reg [join [lmap input $inputs {string cat in${k}_$input}] {, }];"
        set expression [function::verilog $function $inputs]
        foreach input $inputs {
            regsub -all "\\m$input\\M" $expression in${k}_$input expression
        }
        lappend lines "  wire out$k = $expression;"
        foreach vector $vectors {
            foreach input $inputs bit [split $vector ""] {
                lappend body "    in${k}_$input = 1'b$bit;"
            }
            lappend body "    #1 \$display(\"imsac_truth $k %b\", out$k);"
        }
        incr k
    }
    lappend lines "  initial begin" {*}$body "    \$display(\"imsac: done\");" "  end" "endmodule"
    set bench [file join $work truth_bench.v]
    set f [open $bench w]
    puts $f [join $lines "\n"]
    close $f
    set vvp [file join $work truth_bench.vvp]
    if {[catch {exec iverilog -o $vvp $bench 2>@1} output] || $output ne ""} {
        error "iverilog: $output"
    }
    if {[catch {exec timeout 60 vvp -n $vvp 2>@1} output] || ![regexp -line {^imsac: done$} $output]} {
        error "the truth bench did not finish: $output"
    }
    set got [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^imsac_truth (\d+) (\S+)$} $line -> index value]} {
            dict append got $index $value
        }
    }
    set misses {}
    set k 0
    foreach row $rows {
        lassign $row function inputs bits
        set actual ""
        if {[dict exists $got $k]} {
            set actual [dict get $got $k]
        }
        if {$actual ne $bits} {
            lappend misses "\"$function\" gives $actual, expected $bits"
        }
        incr k
    }
    if {[llength $misses] > 0} {
        error [join $misses "; "]
    }
    return [llength $rows]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh flow/verilog/truth.tcl CASES WORK"
        exit 2
    }
    if {[catch {truth {*}$argv} result]} {
        puts "FAIL verilog functions: $result"
        exit 1
    }
    puts "PASS verilog functions: $result functions give their truth tables in Icarus"
}
