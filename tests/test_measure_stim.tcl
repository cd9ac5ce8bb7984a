#!/usr/bin/env tclsh
# Tests of the stim bench measurement

source [file join [file dirname [info script]] testlib.tcl]

# Known answers: 500 and 495 uA at full scale, 64 and 65 uA at code 4, each
# phase with a spike that adds 0.2 % to its charge
foreach name {stim_reference.dat stim_swapped.dat} {
    lassign [measure measure_stim.tcl $name] status figures
    check "$name runs" {$status == 0}
    check "$name calibration time 30 us" {[near $figures cal_time_us 30.0 0.01]}
    check "$name mismatch 1.005 %" {[near $figures charge_mismatch_pct 1.00503 0.0005]}
    check "$name full scale 498.495 uA" {[near $figures fullscale_ua 498.495 0.05]}
    check "$name code-4 mismatch 1.550 %" {[near $figures code4_mismatch_pct 1.55039 0.0005]}
    check "$name overhead 264 uA" {[near $figures overhead_ua 264.0 0.05]}
    check "$name residual 12.3 mV" {[near $figures residual_mv 12.3 0.01]}
}

# A closed short voids the residual but keeps the rest
lassign [measure measure_stim.tcl stim_short_early.dat] status figures output
check "short closed early gives no residual" {![dict exists $figures residual_mv]}
check "short closed early still gives the mismatch" {[near $figures charge_mismatch_pct 1.00503 0.0005]}
check "short closed early says why" {[string match "*short's gate is on*" $output]}

# Broken inputs must fail
foreach name {stim_garbled.dat stim_no_supply.dat no_such_file.dat} {
    lassign [measure measure_stim.tcl $name] status
    check "$name fails" {$status != 0}
}

finish test_measure_stim
