#!/usr/bin/env tclsh
# Tests of the stim bench measurement

source [file join [file dirname [info script]] testlib.tcl]

# Known answers: 500 and 495 uA at full scale, 64 and 65 uA at code 4, each
# phase driven for 100 us with a spike of two or three times its level for
# its first 0.1 us. The swapped case exchanges the currents and the spikes.
foreach name {stim_reference.dat stim_swapped.dat} {
    lassign [measure measure_stim.tcl $name] status figures
    check "$name runs" {$status == 0}
    check "$name calibration time 30 us" {[near $figures cal_time_us 30.0 0.01]}
    check "$name mismatch 1.1049 %" {[near $figures charge_mismatch_pct 1.10487 0.0005]}
    check "$name full scale 498.248 uA" {[near $figures fullscale_ua 498.2475 0.05]}
    check "$name code-4 mismatch 1.5504 %" {[near $figures code4_mismatch_pct 1.55039 0.0005]}
    check "$name onset peak 3 times the level" {[near $figures onset_ratio 3.0 0.01]}
    check "$name code-4 onset peak 3 times the level" {[near $figures code4_onset_ratio 3.0 0.01]}
    check "$name overhead 264 uA" {[near $figures overhead_ua 264.0 0.05]}
    check "$name residual 12.3 mV" {[near $figures residual_mv 12.3 0.01]}
}

# A pulse above half the level before a phase moves neither its window nor its
# current, and its charge counts: 6.4 pC more on each cathodic phase
lassign [measure measure_stim.tcl stim_opening_pulse.dat] status figures
check "opening pulse runs" {$status == 0}
check "opening pulse full scale 498.280 uA" {[near $figures fullscale_ua 498.2795 0.01]}
check "opening pulse mismatch 1.1177 %" {[near $figures charge_mismatch_pct 1.11766 0.0005]}
check "opening pulse onset peak 3 times the level" {[near $figures onset_ratio 3.0 0.01]}
check "opening pulse code-4 mismatch 1.4506 %" {[near $figures code4_mismatch_pct 1.45064 0.0005]}
check "opening pulse code-4 onset peak 5 times the level" {[near $figures code4_onset_ratio 5.0 0.01]}

# A closed short voids the residual but keeps the rest
lassign [measure measure_stim.tcl stim_short_early.dat] status figures output
check "short closed early gives no residual" {![dict exists $figures residual_mv]}
check "short closed early still gives the mismatch" {[near $figures charge_mismatch_pct 1.10487 0.0005]}
check "short closed early says why" {[string match "*short's gate is on*" $output]}

# A mismatch sample gives the full-scale figures alone, and says so
lassign [measure measure_stim.tcl stim_sample.dat] status figures output
check "sample runs" {$status == 0}
check "sample mismatch 1.1049 %" {[near $figures charge_mismatch_pct 1.10487 0.0005]}
check "sample residual 12.3 mV" {[near $figures residual_mv 12.3 0.01]}
check "sample gives no code-4 figure" {![dict exists $figures code4_mismatch_pct]}
check "sample gives no overhead" {![dict exists $figures overhead_ua]}
check "sample says why" {[string match "*mismatch sample*" $output]}

# Broken inputs must fail: a record cut short outside a sample among them
foreach name {stim_garbled.dat stim_no_supply.dat stim_no_drive.dat stim_cut.dat stim_no_sample.dat
        no_such_file.dat} {
    lassign [measure measure_stim.tcl $name] status
    check "$name fails" {$status != 0}
}

finish test_measure_stim
