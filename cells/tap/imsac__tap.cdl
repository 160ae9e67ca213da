* imsac__tap: no devices; the tap ties VNB to VGND and VPB to VPWR in the
* layout, which netgen can only check with the tap placed in a row.
.subckt imsac__tap VGND VNB VPB VPWR
.ends
