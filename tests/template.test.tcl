# The README states the template: its table equals the one printed from
# tech/template.tcl.
case docs.readme_template {
    tclsh flow/template_table.tcl > build/template_table.md &&
    sed -n '/<!-- template: begin -->/,/<!-- template: end -->/p' README.md | sed '1d;$d' > build/readme_table.md &&
    diff build/template_table.md build/readme_table.md
}
case docs.readme_template_changed -copy -expect fail -match {row_height} {
    sed -i 's/| `row_height` | `3.33` |/| `row_height` | `3.34` |/' README.md &&
    mkdir -p build && tclsh flow/template_table.tcl > build/template_table.md &&
    sed -n '/<!-- template: begin -->/,/<!-- template: end -->/p' README.md | sed '1d;$d' > build/readme_table.md &&
    diff build/template_table.md build/readme_table.md
}
