#!/bin/bash
# netgen LVS of the block (lvs_netgen.tcl): the extracted layout against a
# routed netlist, whose cells come from their hand-written CDL.
# usage: lvs.sh LAYOUT_SPICE ROUTED_VERILOG REPORT
# netgen's exit code is always 0: flow/check/lvs.tcl judges the report.
set -e
layout=$1 verilog=$2 report=$3
here=$(dirname "$0")
mkdir -p "$(dirname "$report")"
rm -f "$report"
LAYOUT=$layout VERILOG=$verilog TOP=imsac_block REPORT=$report \
CDL="$(ls "$here"/../../cells/*/imsac__*.cdl | tr '\n' ' ')" \
SETUP=$PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl \
    timeout 600 netgen -batch source "$here/lvs_netgen.tcl" >"${report%.report}.log" 2>&1
