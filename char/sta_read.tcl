# Run by OpenSTA (sta -no_init -no_splash -exit): read each Liberty file in
# $LIBS, then list, per library, every cell of $CELLS it holds. The make
# rule fails on any warning or error in the log and unless it ends with
# "imsac: done".
foreach path $env(LIBS) {
    read_liberty $path
}
set libraries [get_libs *]
if {[llength $libraries] != [llength $env(LIBS)]} {
    puts "imsac: read [llength $env(LIBS)] files but found [llength $libraries] libraries"
    exit 1
}
foreach library $libraries {
    set name [get_property $library name]
    foreach cell $env(CELLS) {
        if {[llength [get_lib_cells -quiet $name/imsac__$cell]] != 1} {
            puts "imsac: library $name has no cell imsac__$cell"
            exit 1
        }
        puts "imsac: library $name holds imsac__$cell"
    }
}
puts "imsac: done"
