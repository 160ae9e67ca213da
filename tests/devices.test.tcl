# Devices: the template's models at L 0.15 um, nfets down to W 0.36 um.
set d tests/cases/devices
case gate.devices {make devices}
case limit.devices.planted "tclsh flow/check/devices.tcl $d/netlist.spice"
case limit.devices.min_nfet "tclsh flow/check/devices.tcl $d/min_nfet.spice"
case limit.devices.long -expect fail -match {FAIL devices \S+: sky130_fd_pr__nfet_01v8 at L 0.155} \
    "tclsh flow/check/devices.tcl $d/long.spice"
case limit.devices.short -expect fail -match {FAIL devices \S+: sky130_fd_pr__nfet_01v8 at L 0.145} \
    "tclsh flow/check/devices.tcl $d/short.spice"
case limit.devices.narrow_nfet -expect fail -match {at W 0.355, below 0.36} \
    "tclsh flow/check/devices.tcl $d/narrow_nfet.spice"
case limit.devices.narrow_pfet -expect fail -match {at W 0.415, below 0.42} \
    "tclsh flow/check/devices.tcl $d/narrow_pfet.spice"
case limit.devices.other_model -expect fail -match {sky130_fd_pr__pfet_01v8_lvt is not one of the template's} \
    "tclsh flow/check/devices.tcl $d/other_model.spice"
case input.devices.garbled -expect fail -match {no W or L in} \
    "tclsh flow/check/devices.tcl $d/garbled.spice"
case input.devices.no_devices -expect fail -match {no transistor found} \
    "tclsh flow/check/devices.tcl $d/no_devices.spice"
case input.devices.missing -expect fail -match {netlist missing} \
    "tclsh flow/check/devices.tcl $d/no_such.spice"
