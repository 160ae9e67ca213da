# Print the template as the Markdown table the README states, one row per
# value in the order of tech/template.tcl. usage: tclsh template_table.tcl
source [file join [file dirname [info script]] .. tech template.tcl]

puts "| key | value |"
puts "| --- | --- |"
foreach key [template::keys] {
    puts "| `$key` | `[template::get $key]` |"
}
