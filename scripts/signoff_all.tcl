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

# Run each configuration whole and keep the worst verdict
set failed 0
foreach configuration $configurations {
    puts "signoff_all: signoff run $configuration"
    if {[catch {exec signoff run $configuration >@stdout 2>@stderr} message]} {
        puts stderr "signoff_all: $configuration failed: $message"
        set failed 1
    }
}

# Show what stays open
puts "signoff_all: open items in signoff/pending"
set in [open signoff/pending]
puts [read $in]
close $in
exit $failed
