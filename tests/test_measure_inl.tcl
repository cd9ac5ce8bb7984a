#!/usr/bin/env tclsh
# Tests of the INL bench measurement

source [file join [file dirname [info script]] testlib.tcl]

# The worse output sets the figure, whichever it is
foreach {name worse better} {
    inl_sink_worse.dat inl_sink_lsb inl_source_lsb
    inl_source_worse.dat inl_source_lsb inl_sink_lsb
} {
    lassign [measure measure_inl.tcl $name trim_reference.dat] status figures
    check "$name runs" {$status == 0}
    check "$name worse output 0.3 LSB" {[near $figures $worse 0.3 0.0005]}
    check "$name better output 0.2 LSB" {[near $figures $better 0.2 0.0005]}
    check "$name INL 0.3 LSB" {[near $figures inl_lsb 0.3 0.0005]}
}

# Trim steps of 0.25 % to 8 %, half step and a sink 2 % strong
lassign [measure measure_inl.tcl inl_sink_worse.dat trim_reference.dat] status figures
check "raw mismatch +2 %" {[near $figures raw_mismatch_pct 2.0 0.0005]}
foreach bit {0 1 2 3 4 5} {
    set expected [expr {0.25 * (1 << $bit)}]
    check "trim step $bit is $expected %" {[near $figures trim_step${bit}_pct $expected 0.0005]}
}
check "half step 0.125 %" {[near $figures half_step_pct 0.125 0.0005]}

# Broken inputs must fail
foreach {codes trims} {
    inl_short.dat trim_reference.dat
    inl_garbled.dat trim_reference.dat
    inl_sink_worse.dat trim_short.dat
    no_such_file.dat trim_reference.dat
} {
    lassign [measure measure_inl.tcl $codes $trims] status
    check "$codes with $trims fails" {$status != 0}
}

finish test_measure_inl
