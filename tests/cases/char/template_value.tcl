# Test helper, run in a copy of the tree: give one key of tech/template.tcl
# another value, and fail unless the key's line was found and changed.
# usage: tclsh tests/cases/char/template_value.tcl KEY VALUE
lassign $argv key value
set path tech/template.tcl
set f [open $path]
set text [read $f]
close $f
set pattern "(?n)^(\\s+$key\\s+)(\\{\[^\}\]*\\}|\\S+)"
if {[regexp -all $pattern $text] != 1} {
    puts stderr "template_value: $path has no single line for $key"
    exit 1
}
set changed [regsub $pattern $text "\\1[string map {\\ \\\\ & \\&} [list $value]]"]
if {$changed eq $text} {
    puts stderr "template_value: $key already holds $value"
    exit 1
}
set f [open $path w]
puts -nonewline $f $changed
close $f
