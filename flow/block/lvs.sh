#!/bin/bash
# netgen LVS of the block (lvs_netgen.tcl): the extracted layout against a
# routed netlist, whose cells come from the library CDL.
# usage: lvs.sh LAYOUT_SPICE ROUTED_VERILOG LIBRARY_CDL REPORT
# netgen exits 0 whatever the comparison found, and also when a Tcl error
# stops it before it writes a report: flow/check/lvs.tcl judges the report,
# and this script fails when an input or the report is missing or netgen
# crashes.
set -e
layout=$1 verilog=$2 cdl=$3 report=$4
here=$(dirname "$0")
for input in "$layout" "$verilog" "$cdl"; do
    if [ ! -f "$input" ]; then
        echo "lvs.sh: input $input is missing" >&2
        exit 1
    fi
done
mkdir -p "$(dirname "$report")"
rm -f "$report"
log=${report%.report}.log
status=0
LAYOUT=$layout VERILOG=$verilog CDL=$cdl TOP=imsac_block REPORT=$report \
SETUP=$PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl \
    timeout 600 netgen -batch source "$here/lvs_netgen.tcl" >"$log" 2>&1 || status=$?
if [ "$status" != 0 ]; then
    echo "lvs.sh: netgen stopped with exit status $status (log $log)" >&2
    exit 1
fi
if [ ! -f "$report" ]; then
    echo "lvs.sh: netgen wrote no report $report (log $log)" >&2
    exit 1
fi
