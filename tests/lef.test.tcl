# LEF view: Magic's LEF of the cells' GDS, the committed copy, its pins.
case lef.build {make lef}
case lef.regen {make regen-lef}
case lef.pins {make lef-pins}

# The committed LEF damaged in a copy: each must be caught by its gate.
# The damaged line is the lowest rect of imsac__inv_1's pin A; its line
# number is read from the committed LEF, where the patch finds it.
set inv_a_line [lindex [split [exec grep -n -F {RECT 0.155 1.220 0.325 1.380 ;} lib/imsac.lef] :] 0]
case lef.pins.pin_moved -copy -patch lef/pin_a_moved.patch -expect fail \
    -match {FAIL lef-pins imsac__inv_1/A: RECT 0.635 1.220 0.805 1.380 on li1 lies off} \
    {make lef-pins}
case lef.regen.pin_moved -copy -patch lef/pin_a_moved.patch -expect fail \
    -match "FAIL regen-lef lib/imsac.lef: differs from build/lef/imsac.lef at line $inv_a_line" \
    {make regen-lef}
case lef.pins.garbled -copy -patch lef/rect_garbled.patch -expect fail \
    -match "FAIL lef-pins lib/imsac.lef: unparsed line $inv_a_line" \
    {make lef-pins}
case lef.pins.cut_short -copy -patch lef/cut_short.patch -expect fail \
    -match {FAIL lef-pins lib/imsac.lef: no END LIBRARY line} \
    {make lef-pins}
case lef.pins.missing -copy -expect fail \
    -match {FAIL lef-pins lib/imsac.lef: LEF missing} \
    {rm lib/imsac.lef && make lef-pins}
case lef.regen.missing -copy -expect fail \
    -match {FAIL regen-lef lib/imsac.lef: committed file missing} \
    {rm lib/imsac.lef && make regen-lef}
# A cell's GDS missing: read_gds refuses it, so no LEF is written.
case lef.build.gds_missing -expect fail \
    -match {run_magic: flow/lef/lef.tcl stopped before its end.*read_gds: \S+/build/tests/lef_gds/imsac__inv_1\.gds missing} \
    {mkdir -p build/tests/lef_gds && cp build/gds/imsac__tap.gds build/tests/lef_gds/ &&
     GDS_DIR=build/tests/lef_gds OUT=build/tests/lef_cells CELLS="inv_1 tap" \
     flow/run_magic flow/lef/lef.tcl build/tests/lef_cells.log}

# ---- technology LEF: written from the template, the committed copy ---------
set tlef lib/imsac__nom.tlef
case tlef.build {make tlef}
case tlef.regen {make regen-tlef}
case tlef.regen.one_value -copy -expect fail \
    -match {FAIL regen-tlef lib/imsac__nom.tlef: differs from build/lef/imsac__nom.tlef at line 70: committed '  WIDTH 0.145 ;'} \
    {sed -i '70s/^  WIDTH 0.14 ;$/  WIDTH 0.145 ;/' lib/imsac__nom.tlef && grep -q 'WIDTH 0.145 ;' lib/imsac__nom.tlef &&
     make regen-tlef}
case tlef.regen.missing -copy -expect fail \
    -match {FAIL regen-tlef lib/imsac__nom.tlef: committed file missing} \
    {rm lib/imsac__nom.tlef && make regen-tlef}

# ---- each value against the sky130hs platform and the kit ------------------
# tlef-hs: the platform's technology LEF and make_tracks.tcl; tlef-kit: the
# kit's nominal technology LEF. One case a layer and reference.
set compare "tclsh flow/lef/tlef_compare.tcl"
set tlef_layers [exec tclsh tech/template.tcl tlef_layers]
case tlef.hs.site "$compare hs $tlef site"
foreach layer $tlef_layers {
    foreach reference {hs kit} {
        if {$reference eq "hs" && $layer eq "li1"} {
            continue
        }
        case tlef.$reference.$layer "$compare $reference $tlef $layer"
    }
}
# li1's sheet resistance: the kit's nominal technology LEF states 12.8 ohm,
# the sky130hs platform's 12.2; the template keeps the kit's.
case tlef.hs.li1 "$compare hs $tlef [lmap kind {direction pitch offset width spacing area enclosed_area
    thickness capacitance edge_capacitance} {string cat li1/$kind}]"
case tlef.hs.li1.resistance \
    -miss {li1 RPERSQ is 12.8 in the kit's nominal technology LEF (kept) and 12.2 in the sky130hs platform's} \
    "$compare hs $tlef li1/resistance"

# One value changed in a copy, just past the reference's value on each side
# where a value has sides: the layer's comparison must name it.
# planted NAME REFERENCE BLOCK OLD NEW ITEM MESSAGE: in the block from "BLOCK"
# to its END, the line OLD becomes NEW; ITEM is compared, and the output must
# hold MESSAGE as written.
proc planted {name reference block old new item message} {
    set out build/tests/tlef_$name.tlef
    set pattern [string map {. \\. * \\*} $old]
    set end "END [lindex $block 1]"
    regsub -all {[][{}()*+?.\\^$|]} $message {\\&} match
    case tlef.planted.$name -expect fail -match $match \
        "mkdir -p build/tests && sed '/^$block\$/,/^$end\$/ s/^$pattern\$/$new/' lib/imsac__nom.tlef >$out &&
         ! cmp -s lib/imsac__nom.tlef $out &&
         tclsh flow/lef/tlef_compare.tcl $reference $out $item"
}
set hs_lef "in the sky130hs technology LEF"
set tracks "in the sky130hs make_tracks.tcl"
foreach {side value} {above 0.145 below 0.135} {
    planted width_$side hs {LAYER met2} {  WIDTH 0.14 ;} "  WIDTH $value ;" met2 \
        "FAIL tlef-hs met2 width: $value here, 0.14 $hs_lef"
    planted enclosed_area_$side hs {LAYER met1} {  MINENCLOSEDAREA 0.14 ;} "  MINENCLOSEDAREA $value ;" met1 \
        "FAIL tlef-hs met1 enclosed_area: $value here, 0.14 $hs_lef"
}
foreach {side value} {above 0.305 below 0.295} {
    planted spacing_$side hs {LAYER met3} {    WIDTH 0 0.3} "    WIDTH 0 $value" met3 \
        "FAIL tlef-hs met3 spacing: {0 $value} {3 0.4} here, {0 0.3} {3 0.4} $hs_lef"
}
foreach {side value} {above 0.285 below 0.275} {
    planted wide_spacing_$side hs {LAYER met1} {    WIDTH 3 0.28 ;} "    WIDTH 3 $value ;" met1 \
        "FAIL tlef-hs met1 spacing: {0 0.14} {3 $value} here, {0 0.14} {3 0.28} $hs_lef"
}
foreach {side value} {above 0.965 below 0.955} {
    planted pitch_x_$side hs {LAYER met4} {  PITCH 0.96 0.96 ;} "  PITCH $value 0.96 ;" met4 \
        "FAIL tlef-hs met4 pitch: x y $value 0.96 here, 0.96 0.96 $tracks"
}
foreach {side value} {above 0.375 below 0.365} {
    planted pitch_y_$side hs {LAYER li1} {  PITCH 0.48 0.37 ;} "  PITCH 0.48 $value ;" li1/pitch \
        "FAIL tlef-hs li1 pitch: x y 0.48 $value here, 0.48 0.37 $tracks"
}
foreach {side value} {above 1.855 below 1.845} {
    planted offset_$side hs {LAYER met5} {  OFFSET 1.85 1.85 ;} "  OFFSET 1.85 $value ;" met5 \
        "FAIL tlef-hs met5 offset: x y 1.85 $value here, 1.85 1.85 $tracks"
}
planted direction hs {LAYER met1} {  DIRECTION HORIZONTAL ;} {  DIRECTION VERTICAL ;} met1 \
    "FAIL tlef-hs met1 direction: VERTICAL here, HORIZONTAL $hs_lef"
foreach {side value} {above 0.0677 below 0.0675} {
    planted area_$side hs {LAYER met2} {  AREA 0.0676 ;} "  AREA $value ;" met2 \
        "FAIL tlef-hs met2 area: $value here, 0.0676 $hs_lef"
}
foreach {side value} {above 0.805 below 0.795} {
    planted thickness_$side hs {LAYER met3} {  THICKNESS 0.8 ;} "  THICKNESS $value ;" met3 \
        "FAIL tlef-hs met3 thickness: $value here, 0.8 $hs_lef"
}
foreach {side value} {above 0.0471 below 0.0469} {
    planted resistance_$side hs {LAYER met4} {  RESISTANCE RPERSQ 0.047 ;} "  RESISTANCE RPERSQ $value ;" met4 \
        "FAIL tlef-hs met4 resistance: $value here, 0.047 $hs_lef"
    planted resistance_kit_$side kit {LAYER met4} {  RESISTANCE RPERSQ 0.047 ;} "  RESISTANCE RPERSQ $value ;" met4 \
        "FAIL tlef-kit met4 resistance: $value here, 0.047 in the kit's nominal technology LEF"
}
foreach {side value} {above 16.9424E-6 below 16.9422E-6} {
    planted capacitance_$side hs {LAYER met2} {  CAPACITANCE CPERSQDIST 16.9423E-6 ;} \
        "  CAPACITANCE CPERSQDIST $value ;" met2 \
        "FAIL tlef-hs met2 capacitance: $value here, 16.9423E-6 $hs_lef"
}
foreach {side value} {above 38.852E-6 below 38.850E-6} {
    planted edge_capacitance_$side hs {LAYER met5} {  EDGECAPACITANCE 38.851E-6 ;} \
        "  EDGECAPACITANCE $value ;" met5 \
        "FAIL tlef-hs met5 edge_capacitance: $value here, 38.851E-6 $hs_lef"
}
foreach {side value} {above 0.205 below 0.195} {
    planted cut_width_$side hs {LAYER via2} {  WIDTH 0.2 ;} "  WIDTH $value ;" via2 \
        "FAIL tlef-hs via2 width: $value here, 0.2 $hs_lef"
    planted cut_spacing_$side hs {LAYER via3} {  SPACING 0.2 ;} "  SPACING $value ;" via3 \
        "FAIL tlef-hs via3 spacing: {0 $value} here, {0 0.2} $hs_lef"
}
foreach {side value} {above 0.09 below 0.08} {
    planted enclosure_$side hs {LAYER via} {  ENCLOSURE BELOW 0.055 0.085 ;} \
        "  ENCLOSURE BELOW 0.055 $value ;" via \
        "FAIL tlef-hs via enclosure_below: 0.055 $value here, 0.055 0.085 $hs_lef"
}
foreach {side value} {above 9.31 below 9.29} {
    planted cut_resistance_$side kit {LAYER mcon} {  RESISTANCE 9.30 ;} "  RESISTANCE $value ;" mcon \
        "FAIL tlef-kit mcon resistance: $value here, 9.30 in the kit's nominal technology LEF"
}
foreach {side value} {above 0.485 below 0.475} {
    planted site_width_$side hs {SITE imsac_site} {  SIZE 0.48 BY 3.33 ;} "  SIZE $value BY 3.33 ;" site \
        "FAIL tlef-hs site size: imsac_site $value 3.33 here, unit 0.48 3.33 $hs_lef"
}
planted site_symmetry hs {SITE imsac_site} {  SYMMETRY Y ;} {  SYMMETRY X Y ;} site \
    "FAIL tlef-hs site symmetry: imsac_site X Y here, unit Y $hs_lef"

# Damaged inputs of the comparison.
planted garbled_number hs {LAYER met2} {  WIDTH 0.14 ;} {  WIDTH 0.1x4 ;} met2 \
    "FAIL tlef-hs build/tests/tlef_garbled_number.tlef: build/tests/tlef_garbled_number.tlef:\
     unparsed value '0.1x4' in LAYER met2"
planted unknown_statement hs {LAYER met2} {  WIDTH 0.14 ;} {  WDTH 0.14 ;} met2 \
    "FAIL tlef-hs build/tests/tlef_unknown_statement.tlef: build/tests/tlef_unknown_statement.tlef:\
     unparsed statement 'WDTH 0.14' in LAYER met2"
case tlef.planted.cut_short -expect fail \
    -match {FAIL tlef-hs build/tests/tlef_cut_short.tlef: \S+: no END LIBRARY line} \
    "mkdir -p build/tests && grep -v '^END LIBRARY\$' $tlef >build/tests/tlef_cut_short.tlef &&
     $compare hs build/tests/tlef_cut_short.tlef met1"
case tlef.hs.platform_missing -expect fail \
    -match {FAIL tlef-hs nokit/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef: \S+: file missing} \
    "FLOW_HOME=nokit $compare hs $tlef met1"
case tlef.kit.kit_missing -expect fail \
    -match {FAIL tlef-kit \S*/nokit/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef: \S+: file missing} \
    "PDK=nokit $compare kit $tlef met1"
case tlef.hs.committed_missing -expect fail \
    -match {FAIL tlef-hs build/tests/no_such.tlef: build/tests/no_such.tlef: file missing} \
    "$compare hs build/tests/no_such.tlef met1"
