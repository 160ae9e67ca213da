# Shared by the gate scripts: each judged item is held or missed, each miss
# is printed as "FAIL <gate> <item>: <reason>", and the gate exits 1 if any
# item missed or if no item was judged at all.
namespace eval verdict {
    variable gate ""
    variable held 0
    variable missed 0
}

proc verdict::start {name} {
    variable gate $name
}

proc verdict::hold {item message} {
    variable gate
    variable held
    incr held
    puts "ok   $gate $item: $message"
}

proc verdict::miss {item message} {
    variable gate
    variable missed
    incr missed
    puts "FAIL $gate $item: $message"
}

proc verdict::slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc verdict::finish {} {
    variable gate
    variable held
    variable missed
    if {$held + $missed == 0} {
        puts "FAIL $gate: nothing was judged"
        exit 1
    }
    if {$missed > 0} {
        puts "FAIL $gate: $missed of [expr {$held + $missed}] missed"
        exit 1
    }
    puts "PASS $gate: $held of $held held"
    exit 0
}
