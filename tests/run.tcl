#!/usr/bin/env tclsh
# Project tests

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set failed {}

# Run one test command and echo what it prints
proc run_test {name args} {
    global failed
    puts "run: $name"
    set status [catch {exec {*}$args 2>@1} output]
    puts $output
    if {$status || [regexp -line {^FAIL} $output]} {
        lappend failed $name
    }
}

# Measurement scripts
foreach test [lsort [glob tests/test_*.tcl]] {
    run_test [file rootname [file tail $test]] tclsh $test
}

if {[llength $failed]} {
    puts "tests: failed: [join $failed {, }]"
    exit 1
}
puts "tests: all passed"
