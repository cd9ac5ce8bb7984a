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

# Logic sequences in Icarus
file mkdir build/tests
set rtl {rtl/reset_sync.sv rtl/cal_fsm.sv rtl/phase_seq.sv rtl/stim_ctrl.sv}
foreach bench [lsort [glob tests/logic/tb_*.sv]] {
    set name [file rootname [file tail $bench]]
    set image build/tests/$name.vvp
    run_test "$name (compile)" iverilog -g2012 -Wall -o $image {*}$rtl $bench
    run_test $name vvp -n $image
}

if {[llength $failed]} {
    puts "tests: failed: [join $failed {, }]"
    exit 1
}
puts "tests: all passed"
