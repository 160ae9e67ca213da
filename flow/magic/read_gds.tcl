# Read GDS into Magic and nothing else. Magic, left to itself, loads a kit
# view from its search path for a name the GDS lacks, reads a missing file
# without an error, reads a file cut short with only "Unexpected EOF" in its
# log, and loads a name it does not hold as a new, empty, DRC-clean cell;
# these procedures refuse all four.

# Read the files; with readonly, each cell is written out again exactly as
# its GDS has it. Every file is checked before any is read.
proc read_gds {files {readonly false}} {
    foreach gds $files {
        if {![file exists $gds]} {
            error "read_gds: $gds missing"
        }
        require_whole_gds $gds
    }
    path search .
    gds readonly $readonly
    foreach gds $files {
        gds read $gds
    }
}

# Fail unless the file is a whole GDSII stream: records (a 2-byte length
# that counts the 4-byte header, a record type, a data type) from a HEADER
# record to an ENDLIB record, each whole, with only zero padding after it.
proc require_whole_gds {gds} {
    set header_type 0x00
    set endlib_type 0x04
    set f [open $gds rb]
    set data [read $f]
    close $f
    set size [string length $data]
    set at 0
    while {$at + 4 <= $size} {
        binary scan $data @${at}Sucu length type
        if {$at == 0 && $type != $header_type} {
            error "read_gds: $gds is not GDSII: it does not begin with a HEADER record"
        }
        if {$length < 4 || $length % 2 != 0} {
            error "read_gds: $gds is cut short or damaged: the record at byte $at has length $length"
        }
        if {$at + $length > $size} {
            error "read_gds: $gds is cut short: the record at byte $at needs $length bytes, [expr {$size - $at}] are left"
        }
        incr at $length
        if {$type == $endlib_type} {
            if {[string trimright [string range $data $at end] \x00] ne ""} {
                error "read_gds: $gds holds more than zero padding after its ENDLIB record at byte [expr {$at - $length}]"
            }
            return
        }
    }
    error "read_gds: $gds is cut short: no ENDLIB record in its $size bytes"
}

# Fail unless the GDS read held the cell.
proc require_cell {cell} {
    if {$cell ni [cellname list allcells]} {
        error "read_gds: $cell is not in the GDS read"
    }
}
