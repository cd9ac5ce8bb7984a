# Helpers for the measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set failures 0

# Run a measurement script on case files; return status, figures and output
proc measure {script args} {
    global root cases
    set paths {}
    foreach name $args {
        lappend paths [file join $cases $name]
    }
    set status [catch {exec tclsh [file join $root scripts $script] {*}$paths 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return [list $status $figures $output]
}

proc check {label condition} {
    global failures
    if {[uplevel 1 [list expr $condition]]} {
        puts "pass: $label"
    } else {
        puts "FAIL: $label"
        incr failures
    }
}

proc near {figures key expected tolerance} {
    if {![dict exists $figures $key]} {
        return 0
    }
    return [expr {abs([dict get $figures $key] - $expected) <= $tolerance}]
}

proc finish {name} {
    global failures
    if {$failures} {
        puts "$name: $failures failed"
        exit 1
    }
    puts "$name: all passed"
}
