#!/usr/bin/env tclsh
# Tests of the logic testbench runner

source [file join [file dirname [info script]] testlib.tcl]

set work [file join $root build tests logic]

# Run the runner on case benches; return status, figures and output
proc run_logic {args} {
    global root cases work
    file delete -force $work
    set benches {}
    foreach name $args {
        lappend benches [file join $cases $name]
    }
    set status [catch {exec env SIGNOFF_DIR=$work LOGIC_TIMEOUT=5 \
        tclsh [file join $root benches logic run_logic.tcl] {*}$benches 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return [list $status $figures $output]
}

# Known answers, summed over two benches in both orders
lassign [run_logic logic_pass_tb.sv] status figures
check "passing bench runs" {$status == 0}
check "passing bench: failures = 0" {[near $figures failures 0 0]}
check "passing bench: unknown_outputs = 0" {[near $figures unknown_outputs 0 0]}

lassign [run_logic logic_fail_tb.sv] status figures
check "failing bench runs" {$status == 0}
check "failing bench: failures = 3" {[near $figures failures 3 0]}
check "failing bench: unknown_outputs = 2" {[near $figures unknown_outputs 2 0]}

lassign [run_logic logic_pass_tb.sv logic_fail_tb.sv] status figures
check "passing then failing: failures = 3, unknown_outputs = 2" \
    {$status == 0 && [near $figures failures 3 0] && [near $figures unknown_outputs 2 0]}
lassign [run_logic logic_fail_tb.sv logic_pass_tb.sv] status figures
check "failing then passing: failures = 3, unknown_outputs = 2" \
    {$status == 0 && [near $figures failures 3 0] && [near $figures unknown_outputs 2 0]}

# Broken benches must fail and print no figure
foreach name {logic_silent_tb.sv logic_garbled_tb.sv logic_twice_tb.sv logic_broken_tb.sv
              logic_hang_tb.sv logic_fatal_tb.sv no_such_tb.sv} {
    lassign [run_logic logic_pass_tb.sv $name] status figures
    check "$name fails" {$status != 0}
    check "$name prints no figure" {[dict size $figures] == 0}
}

finish test_run_logic
