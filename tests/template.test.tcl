# The README states the template: its table equals the one printed from
# tech/template.tcl.
case docs.readme_template {tclsh flow/template_table.tcl -check README.md}
case docs.readme_template_changed -copy -expect fail -match {FAIL readme-template: .*row_height} {
    sed -i 's/| `row_height` | `3.33` |/| `row_height` | `3.34` |/' README.md &&
    tclsh flow/template_table.tcl -check README.md
}
# The template's narrowest nfet, 0.36 um under the standard-cell marker,
# passes every layout gate.
case limit.template.nfet_min_width -copy -patch template/nfet_min_width.patch {make drc lvs devices}
