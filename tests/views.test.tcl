# The views as a block designer reads them from lib/ alone.

# ---- OpenROAD: the technology LEF and the cells' LEF, floorplan to routing ---
case views.openroad {make views-openroad}

set tlef lib/imsac__nom.tlef
# A technology LEF without the SITE: the floorplan stops.
case views.openroad.no_site -expect fail \
    -match {FAIL views-openroad \S+: OpenROAD stopped: \[ERROR IFP-0018\] Unable to find site: imsac_site} \
    "mkdir -p build/tests && sed '/^SITE imsac_site\$/,/^END imsac_site\$/d' $tlef >build/tests/views_no_site.tlef &&
     ! grep -q '^SITE' build/tests/views_no_site.tlef &&
     make views-openroad VIEWS_TLEF=build/tests/views_no_site.tlef VIEWS_OUT=build/tests/views_no_site"
# Without nwell and pwell: OpenROAD warns and drops the body pins' shapes.
case views.openroad.no_wells -expect fail \
    -match {refused: \[WARNING ODB-0176\] error: undefined layer \(nwell\).*FAIL views-openroad imsac__inv_1/VPB: 1 shapes on nwell in lib/imsac.lef, 0 held by OpenROAD} \
    "mkdir -p build/tests && sed '/^LAYER \[np\]well\$/,/^END \[np\]well\$/d' $tlef >build/tests/views_no_wells.tlef &&
     ! grep -q '^LAYER .well' build/tests/views_no_wells.tlef &&
     make views-openroad VIEWS_TLEF=build/tests/views_no_wells.tlef VIEWS_OUT=build/tests/views_no_wells"
# The technology LEF under the cells' LEF's file name less its extension
# (imsac.tlef beside imsac.lef): OpenROAD does not read the second library.
case views.openroad.same_stem -expect fail \
    -match {refused: \[WARNING ODB-0229\] Error: library \(imsac\) already exists} \
    "mkdir -p build/tests/views_same_stem && cp $tlef build/tests/views_same_stem/imsac.tlef &&
     make views-openroad VIEWS_TLEF=build/tests/views_same_stem/imsac.tlef VIEWS_OUT=build/tests/views_same_stem"
# A met2 offset off the template: make_tracks follows the LEF, the read-back
# must be refused.
case views.openroad.tracks_off -expect fail \
    -match {FAIL views-openroad tracks: met2 x: tracks from 0.245 every 0.48} \
    "mkdir -p build/tests &&
     sed '/^LAYER met2\$/,/^END met2\$/ s/^  OFFSET 0.24 0.24 ;\$/  OFFSET 0.245 0.24 ;/' $tlef \
         >build/tests/views_tracks_off.tlef &&
     ! cmp -s $tlef build/tests/views_tracks_off.tlef &&
     make views-openroad VIEWS_TLEF=build/tests/views_tracks_off.tlef VIEWS_OUT=build/tests/views_tracks_off"
case views.openroad.tlef_missing -expect fail \
    -match {FAIL views-openroad \S+: OpenROAD stopped: .*build/tests/no_such.tlef} \
    "make views-openroad VIEWS_TLEF=build/tests/no_such.tlef VIEWS_OUT=build/tests/views_no_tlef"
# The checker on the good run's log and read-back, each damaged in a copy.
set run build/views/openroad
set check "tclsh flow/views/openroad_check.tcl"
case views.openroad.one_violation -expect fail \
    -match {FAIL views-openroad route: 1 detailed-routing violations in the log, 0 in the report \(limit 0\)} \
    "rm -rf build/tests/views_one_violation && cp -r $run build/tests/views_one_violation &&
     echo '\[INFO DRT-0199\]   Number of violations = 1.' >>build/tests/views_one_violation/openroad.log &&
     $check 0 build/tests/views_one_violation/openroad.log build/tests/views_one_violation/readback.txt lib/imsac.lef"
case views.openroad.pin_dropped -expect fail \
    -match {FAIL views-openroad imsac__inv_1/VPB: 1 shapes on nwell in lib/imsac.lef, 0 held by OpenROAD} \
    "rm -rf build/tests/views_pin_dropped && cp -r $run build/tests/views_pin_dropped &&
     sed -i '/^pin imsac__inv_1 VPB nwell /d' build/tests/views_pin_dropped/readback.txt &&
     $check 0 build/tests/views_pin_dropped/openroad.log build/tests/views_pin_dropped/readback.txt lib/imsac.lef"
case views.openroad.readback_garbled -expect fail \
    -match {FAIL views-openroad \S+readback.txt: unparsed line: pin imsac__inv_1 VPB} \
    "rm -rf build/tests/views_readback_garbled && cp -r $run build/tests/views_readback_garbled &&
     sed -i 's/^pin imsac__inv_1 VPB nwell 1\$/pin imsac__inv_1 VPB/' build/tests/views_readback_garbled/readback.txt &&
     $check 0 build/tests/views_readback_garbled/openroad.log build/tests/views_readback_garbled/readback.txt lib/imsac.lef"
case views.openroad.status -expect fail -match {FAIL views-openroad \S+: OpenROAD exited with status 1} \
    "$check 1 $run/openroad.log $run/readback.txt lib/imsac.lef"
case views.openroad.log_missing -expect fail -match {FAIL views-openroad build/tests/no_such.log: OpenROAD log missing} \
    "$check 0 build/tests/no_such.log $run/readback.txt lib/imsac.lef"

# ---- Yosys: the models and the blackbox modules -----------------------------
case views.blackbox.regen {make regen-blackbox}
case views.blackbox.regen.changed -copy -expect fail \
    -match {FAIL regen-blackbox lib/imsac__blackbox.v: differs from build/verilog/imsac__blackbox.v at line 17} \
    {sed -i '17s/^    input wire A;$/    input wire B;/' lib/imsac__blackbox.v &&
     grep -q 'input wire B;' lib/imsac__blackbox.v && make regen-blackbox}
case views.blackbox.regen.missing -copy -expect fail \
    -match {FAIL regen-blackbox lib/imsac__blackbox.v: committed file missing} \
    {rm lib/imsac__blackbox.v && make regen-blackbox}

case views.yosys {make views-yosys}
set yosys_check "tclsh flow/views/yosys_check.tcl"
# A garbled copy of each file: the reader that reads it must stop.
case views.yosys.model_garbled -expect fail \
    -match {FAIL views-yosys read_verilog -lib -specify build/tests/imsac_garbled.v: yosys stopped: \S+:28: ERROR: syntax error} \
    "mkdir -p build/tests && sed 's/^    input wire A;\$/    input wire A/' lib/imsac.v >build/tests/imsac_garbled.v &&
     ! cmp -s lib/imsac.v build/tests/imsac_garbled.v &&
     $yosys_check build/tests/imsac_garbled.v lib/imsac__blackbox.v build/tests/views_yosys_model_garbled"
foreach {reader match} {
    verilog {FAIL views-yosys read_verilog -lib build/tests/imsac__blackbox_garbled.v: yosys stopped: \S+:18: ERROR: syntax error}
    slang   {FAIL views-yosys read_slang build/tests/imsac__blackbox_garbled.v: yosys stopped: \S+:17:17: error: expected ';'}
} {
    case views.yosys.blackbox_garbled_$reader -expect fail -match $match \
        "mkdir -p build/tests &&
         sed 's/^    input wire A;\$/    input wire A/' lib/imsac__blackbox.v >build/tests/imsac__blackbox_garbled.v &&
         ! cmp -s lib/imsac__blackbox.v build/tests/imsac__blackbox_garbled.v &&
         $yosys_check lib/imsac.v build/tests/imsac__blackbox_garbled.v build/tests/views_yosys_$reader"
}
# A cell left out, and a port renamed: each reader's read-back names it.
case views.yosys.module_missing -expect fail \
    -match {FAIL views-yosys read_slang build/tests/imsac__blackbox_no_tap.v: module imsac__tap not found} \
    "mkdir -p build/tests &&
     sed '/^module imsac__tap /,/^endmodule\$/d' lib/imsac__blackbox.v >build/tests/imsac__blackbox_no_tap.v &&
     ! cmp -s lib/imsac__blackbox.v build/tests/imsac__blackbox_no_tap.v &&
     $yosys_check lib/imsac.v build/tests/imsac__blackbox_no_tap.v build/tests/views_yosys_no_tap"
case views.yosys.port_renamed -expect fail \
    -match {FAIL views-yosys read_verilog -lib build/tests/imsac__blackbox_port.v: module imsac__inv_1 has ports \{B input Y output\}, the cell \{A input Y output\}} \
    "mkdir -p build/tests && sed '/^module imsac__inv_1 /,/^endmodule\$/ s/\\<A\\>/B/g' lib/imsac__blackbox.v >build/tests/imsac__blackbox_port.v &&
     ! cmp -s lib/imsac__blackbox.v build/tests/imsac__blackbox_port.v &&
     $yosys_check lib/imsac.v build/tests/imsac__blackbox_port.v build/tests/views_yosys_port"
# Supply nets as the kit's blackbox file declares them: read_slang refuses them.
case views.yosys.supply_nets -expect fail \
    -match {FAIL views-yosys read_slang build/tests/imsac__blackbox_supply.v: yosys stopped: ERROR: Abort in } \
    "mkdir -p build/tests &&
     sed 's/^    output wire Y;\$/    output wire Y;\\n    supply1 VPWR;\\n    supply0 VGND;/' lib/imsac__blackbox.v \
         >build/tests/imsac__blackbox_supply.v &&
     grep -q supply1 build/tests/imsac__blackbox_supply.v &&
     $yosys_check lib/imsac.v build/tests/imsac__blackbox_supply.v build/tests/views_yosys_supply"
case views.yosys.file_missing -expect fail \
    -match {FAIL views-yosys read_slang build/tests/no_such.v: file missing} \
    "$yosys_check lib/imsac.v build/tests/no_such.v build/tests/views_yosys_missing"
