#!/usr/bin/env tclsh
# Tests of the cal bench measurement

source [file join [file dirname [info script]] testlib.tcl]

# Known answer: six right decisions, drifts of 150 mV down to 25 mV
lassign [measure measure_cal.tcl cal_reference.dat] status figures
check "cal_reference.dat runs" {$status == 0}
check "reference calibration time 31 us" {[near $figures cal_time_us 31.0 0.01]}
check "reference trim code 42" {[near $figures trim_code 42 0]}
check "reference judges all six decisions" {[near $figures judged_decisions 6 0]}
check "reference has no wrong decision" {[near $figures wrong_decisions 0 0]}
check "reference least drift 25 mV" {[near $figures least_drift_mv 25.0 0.5]}

# Two decisions against their drift beyond the margin, one within it, and the
# least drift moved from the last bit to trim3
lassign [measure measure_cal.tcl cal_wrong.dat] status figures
check "cal_wrong.dat runs" {$status == 0}
check "wrong case calibration time 30 us" {[near $figures cal_time_us 30.0 0.01]}
check "wrong case trim code 51" {[near $figures trim_code 51 0]}
check "wrong case judges five decisions" {[near $figures judged_decisions 5 0]}
check "wrong case finds two wrong decisions" {[near $figures wrong_decisions 2 0]}
check "wrong case least drift 12 mV" {[near $figures least_drift_mv 12.0 0.5]}

# Trim bits that change as the strobe falls are still read as kept
lassign [measure measure_cal.tcl cal_short_strobe.dat] status figures
check "cal_short_strobe.dat runs" {$status == 0}
check "short strobe trim code 42" {[near $figures trim_code 42 0]}
check "short strobe has no wrong decision" {[near $figures wrong_decisions 0 0]}

# Broken inputs must fail
foreach name {cal_garbled.dat cal_five_strobes.dat cal_no_done.dat cal_no_node.dat no_such_file.dat} {
    lassign [measure measure_cal.tcl $name] status
    check "$name fails" {$status != 0}
}

finish test_measure_cal
