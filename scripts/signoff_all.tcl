#!/usr/bin/env tclsh
# Sign-off of every configuration

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set configurations [lsort [glob -nocomplain signoff/*.toml]]
set configurations [lsearch -all -inline -not -glob $configurations *.limits.toml]
if {[llength $configurations] == 0} {
    puts stderr "signoff_all: no configuration in signoff/"
    exit 1
}

# Start the channel's configuration, the longest by far, on every core
set cores [exec getconf _NPROCESSORS_ONLN]
set main signoff/stimulator.toml
if {[lsearch -exact $configurations $main] < 0} {
    puts stderr "signoff_all: no $main"
    exit 1
}
file mkdir build/signoff_all
set main_log build/signoff_all/stimulator.log
puts "signoff_all: signoff run $main -j $cores, log in $main_log"
# A pipeline opened for writing with its output in a file: closing it waits
set main_run [open "|signoff run $main -j $cores >& $main_log" w]
set main_pids [pid $main_run]

# Wait for the channel's spec group
proc main_spec_done {} {
    global main_log main_pids
    if {[file exists $main_log]} {
        set in [open $main_log]
        set text [read $in]
        close $in
        if {[regexp -line {^\S+\s+spec\s} $text]} {
            return 1
        }
    }
    # An ended run stays a zombie (state Z) until the pipeline is closed
    foreach process $main_pids {
        if {[catch {open /proc/$process/stat} in]} {
            continue
        }
        set stat [read $in]
        close $in
        if {![regexp {^\d+ \(.*\) Z} $stat]} {
            return 0
        }
    }
    return 1
}
while {![main_spec_done]} {
    after 5000
}

# Drawn blocks' configurations, beside the channel's faults
# The faults group leaves most cores idle.
set failed 0
set jobs [expr {max(1, $cores / 2)}]
foreach configuration $configurations {
    if {$configuration eq $main} {
        continue
    }
    puts "signoff_all: signoff run $configuration -j $jobs"
    if {[catch {exec signoff run $configuration -j $jobs >@stdout 2>@stderr} message]} {
        puts stderr "signoff_all: $configuration failed: $message"
        set failed 1
    }
}

# Wait for the channel, then show its report
puts "signoff_all: waiting for $main"
set main_failed [catch {close $main_run} message]
set in [open $main_log]
puts [read $in]
close $in
if {$main_failed} {
    puts stderr "signoff_all: $main failed: $message"
    set failed 1
}

# Show what stays open
puts "signoff_all: open items in signoff/pending"
set in [open signoff/pending]
puts [read $in]
close $in
exit $failed
