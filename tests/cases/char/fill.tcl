# Test helper: write a copy of a template with each @KEY@ replaced.
# usage: tclsh fill.tcl TEMPLATE OUT KEY=VALUE ...
# Keys not given take the defaults on the template's "* defaults:" or
# "/* defaults: */" line; a mark left unreplaced is an error.
lassign $argv template out
set f [open $template]
set text [read $f]
close $f
set values [dict create]
if {[regexp -line {defaults:\s*(.*?)\s*(\*/)?$} $text -> defaults]} {
    foreach pair $defaults {
        lassign [split $pair =] key value
        dict set values $key $value
    }
}
foreach pair [lrange $argv 2 end] {
    lassign [split $pair =] key value
    if {![dict exists $values $key]} {
        puts stderr "fill: $template has no mark @$key@"
        exit 1
    }
    dict set values $key $value
}
dict for {key value} $values {
    set text [string map [list @$key@ $value] $text]
}
if {[regexp {@[A-Z0-9_]+@} $text mark]} {
    puts stderr "fill: $mark left in $template"
    exit 1
}
file mkdir [file dirname $out]
set f [open $out w]
puts -nonewline $f $text
close $f
