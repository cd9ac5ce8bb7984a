#!/usr/bin/env tclsh
# Tests of the flow's report reading

source [file join [file dirname [info script]] testlib.tcl]
source [file join $root flow reports.tcl]

proc case_text {name} {
    global cases
    set in [open [file join $cases $name]]
    set text [read $in]
    close $in
    return $text
}

# Worst of two corners, with the slow corner worse for setup and the fast for hold
set slacks [flow_slacks [case_text flow_timing.txt] {slow fast}]
check "setup slack 296.6562 ns from the slow corner" {[dict get $slacks setup] == 296.6562}
check "hold slack 0.1432 ns from the fast corner" {[dict get $slacks hold] == 0.1432}

# The other order, with a negative hold slack
set slacks [flow_slacks [case_text flow_timing_swapped.txt] {slow fast}]
check "setup slack 3.25 ns from the fast corner" {[dict get $slacks setup] == 3.25}
check "hold slack -0.05 ns from the slow corner" {[dict get $slacks hold] == -0.05}

# Broken timing reports must fail
foreach name {flow_timing_no_fast.txt flow_timing_garbled.txt flow_timing_unconstrained.txt
              flow_timing_twice.txt} {
    check "$name fails" {[catch {flow_slacks [case_text $name] {slow fast}}]}
}
check "empty timing report fails" {[catch {flow_slacks "" {slow fast}}]}

# Violations of the last routing iteration, counted in the log and the report
check "clean routing gives 0" \
    {[flow_route_violations [case_text flow_route_clean.log] [case_text flow_route_clean.rpt]] == 0}
check "two violations left" \
    {[flow_route_violations [case_text flow_route_left.log] [case_text flow_route_left.rpt]] == 2}

# Broken routing reports must fail
check "routing stopped before a count fails" \
    {[catch {flow_route_violations [case_text flow_route_stopped.log] ""}]}
check "report without the log's violations fails" \
    {[catch {flow_route_violations [case_text flow_route_left.log] ""}]}
check "report with violations beside a clean log fails" \
    {[catch {flow_route_violations [case_text flow_route_clean.log] [case_text flow_route_left.rpt]}]}

# The runner on a stand-in flow
set work [file join $root build tests flow]
proc run_flow {case} {
    global root cases work env
    file delete -force $work
    file mkdir $work
    set env(FAKE_FLOW) $case
    set status [catch {exec env FLOW_HOME=[file join $cases fake_flow] SIGNOFF_DIR=$work \
        tclsh [file join $root flow run_flow.tcl] 2>@1} output]
    return [list $status $output]
}

lassign [run_flow clean] status output
check "runner passes on a routed stand-in" {$status == 0}
check "runner prints the stand-in's setup slack" {[regexp -line {^setup_slack_ns = 3.2500$} $output]}
check "runner prints the stand-in's hold slack" {[regexp -line {^hold_slack_ns = -0.0500$} $output]}
check "runner prints the stand-in's violations" {[regexp -line {^route_violations = 2$} $output]}

foreach case {stopped no_report garbled} {
    lassign [run_flow $case] status output
    check "runner fails on a $case stand-in" {$status != 0}
    check "runner prints no figure on a $case stand-in" {![regexp -line {^\w+ = } $output]}
}

finish test_flow_reports
