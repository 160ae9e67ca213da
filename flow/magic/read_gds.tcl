# Read GDS into Magic and nothing else. Magic, left to itself, loads a kit
# view from its search path for a name the GDS lacks, reads a missing file
# without an error, and loads a name it does not hold as a new, empty,
# DRC-clean cell; these procedures refuse all three.

# Read the files; with readonly, each cell is written out again exactly as
# its GDS has it.
proc read_gds {files {readonly false}} {
    path search .
    gds readonly $readonly
    foreach gds $files {
        if {![file exists $gds]} {
            error "read_gds: $gds missing"
        }
        gds read $gds
    }
}

# Fail unless the GDS read held the cell.
proc require_cell {cell} {
    if {$cell ni [cellname list allcells]} {
        error "read_gds: $cell is not in the GDS read"
    }
}
