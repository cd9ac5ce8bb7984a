#!/usr/bin/env tclsh
# Channel logic through the OpenROAD flow

set flow_dir [file dirname [file normalize [info script]]]
source [file join $flow_dir reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![info exists env(FLOW_HOME)] || ![file exists $env(FLOW_HOME)/Makefile]} {
    fail "FLOW_HOME does not hold the OpenROAD flow"
}
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# Run in the sign-off folder, or under build/ when run by hand
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set work [file join [file dirname $flow_dir] build flow]
}
file delete -force $work
file mkdir $work

# Keep yosys-abc's temporary path short, and the flow on two cores
set env(TMPDIR) /tmp
set make [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=[file join $flow_dir config.mk] \
    WORK_HOME=$work NUM_CORES=2]
set logs [file join $work logs sky130hd stim_ctrl base]
set reports [file join $work reports sky130hd stim_ctrl base]

# Synthesise, place and route
puts "flow: stim_ctrl on sky130hd in $work"
set start [clock seconds]
if {[catch {exec {*}$make > $work/flow.log 2>@1}]} {
    puts [exec tail -n 30 $work/flow.log]
    fail "the flow stopped, see $work/flow.log"
}
puts "flow: routed in [expr {[clock seconds] - $start}] s"

# Time the routed layout at each corner
if {![regexp -line {^CORNERS: (.+)$} [exec {*}$make print-CORNERS 2>@1] -> corners]} {
    fail "the flow's configuration names no corners"
}
if {[catch {exec {*}$make run RUN_SCRIPT=[file join $flow_dir timing.tcl] \
        RUN_LOG_NAME_STEM=7_timing 2>@1} timing]} {
    puts $timing
    fail "static timing failed"
}

# Read the figures
if {[catch {
    set slacks [flow_slacks $timing $corners]
    set log [open [file join $logs 5_2_route.log]]
    set report [open [file join $reports 5_route_drc.rpt]]
    set violations [flow_route_violations [read $log] [read $report]]
    close $log
    close $report
} message]} {
    fail $message
}

foreach line [split $timing \n] {
    if {[regexp {^slack } $line]} {
        puts "flow: $line ns"
    }
}
puts [format "setup_slack_ns = %.4f" [dict get $slacks setup]]
puts [format "hold_slack_ns = %.4f" [dict get $slacks hold]]
puts "route_violations = $violations"
