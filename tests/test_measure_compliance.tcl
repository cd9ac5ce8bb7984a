#!/usr/bin/env tclsh
# Tests of the compliance bench measurement

source [file join [file dirname [info script]] testlib.tcl]

# The output that moves more sets the figure, whichever it is
lassign [measure measure_compliance.tcl compliance_source_worse.dat] status figures
check "source worse runs" {$status == 0}
check "source worse end currents" {[near $figures source_low_ua 490.0 0.01] && [near $figures source_high_ua 475.0 0.01]}
check "source worse takes the anodic-first phase" {[near $figures source_second_ua 485.1 0.01]}
check "source worse gives 3.061 %" {[near $figures compliance_pct 3.06122 0.0005]}

lassign [measure measure_compliance.tcl compliance_sink_worse.dat] status figures
check "sink worse runs" {$status == 0}
check "sink worse end currents" {[near $figures sink_low_ua 500.0 0.01] && [near $figures sink_high_ua 485.0 0.01]}
check "sink worse takes the cathodic-first phase" {[near $figures sink_second_ua 495.0 0.01]}
check "sink worse gives 3.000 %" {[near $figures compliance_pct 3.0 0.0005]}

# The worse of the two orders counts, also when it is the later phase
lassign [measure measure_compliance.tcl compliance_second_worse.dat] status figures
check "second worse runs" {$status == 0}
check "second worse gives 2.000 %" {[near $figures compliance_pct 2.0 0.0005]}

# Broken inputs must fail
foreach name {compliance_garbled.dat compliance_no_high.dat compliance_one_order.dat no_such_file.dat} {
    lassign [measure measure_compliance.tcl $name] status
    check "$name fails" {$status != 0}
}

finish test_measure_compliance
