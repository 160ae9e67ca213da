# Library CDL: every cell's hand-written schematic in one file, committed as
# lib/imsac.cdl and read by block LVS.
case gate.cdl.regen {make regen-cdl}
# The patch changes imsac__inv_1's nfet line, whose number is read from the
# committed CDL, where the patch finds it.
set inv_nfet_line [lindex [split [exec grep -n -F {XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15} lib/imsac.cdl] :] 0]
case cdl.regen.damaged -copy -patch lvs/block_nfet_w_above.patch -expect fail \
    -match "FAIL regen-cdl lib/imsac.cdl: differs from build/cdl/imsac.cdl at line $inv_nfet_line: committed 'XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.647 l=0.15', regenerated 'XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15'" \
    {make regen-cdl}
case cdl.regen.missing -copy -expect fail -match {FAIL regen-cdl lib/imsac.cdl: committed file missing} \
    {rm lib/imsac.cdl && make regen-cdl}
# A schematic whose ports are not those of its cell definition.
case cdl.write.ports_differ -copy -expect fail \
    -match {cdl: \S+/cells/inv_1/imsac__inv_1.cdl has ports \{B VGND VNB VPB VPWR Y\}, cells/inv_1/cell.tcl has \{A VGND VNB VPB VPWR Y\}} \
    {sed -i 's/^\.subckt imsac__inv_1 A /.subckt imsac__inv_1 B /' cells/inv_1/imsac__inv_1.cdl && make cdl}
# netgen's lvs command reads lib/imsac.cdl as it lies, as a user runs it:
# inv_1's extraction against the library CDL. Without the leading comment
# lines netgen cannot tell the file's format and writes no report.
set netgen_on_cdl {make build/lvs/inv_1/layout.spice && mkdir -p build/tests/cdl_lvs &&
    netgen -batch lvs "build/lvs/inv_1/layout.spice imsac__inv_1" "$CDL imsac__inv_1" \
        $PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl build/tests/cdl_lvs/$NAME.report >build/tests/cdl_lvs/$NAME.log 2>&1
    grep "don't know type of file" build/tests/cdl_lvs/$NAME.log
    tclsh flow/check/lvs.tcl imsac__inv_1/library_cdl build/tests/cdl_lvs/$NAME.report}
case cdl.netgen_lvs "CDL=lib/imsac.cdl NAME=committed && rm -f build/tests/cdl_lvs/committed.report && $netgen_on_cdl"
case cdl.netgen_lvs.subckt_first -expect fail \
    -match {ReadNetlist: don't know type of file 'build/tests/cdl_lvs/subckt_first.cdl'.*FAIL lvs imsac__inv_1/library_cdl: report missing} \
    "mkdir -p build/tests/cdl_lvs && grep -v -e '^\\*' -e '^$' lib/imsac.cdl >build/tests/cdl_lvs/subckt_first.cdl &&
     rm -f build/tests/cdl_lvs/subckt_first.report &&
     CDL=build/tests/cdl_lvs/subckt_first.cdl NAME=subckt_first && $netgen_on_cdl"
