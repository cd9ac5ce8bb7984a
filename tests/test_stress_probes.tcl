#!/usr/bin/env tclsh
# Tests of the stress probe generator

source [file join [file dirname [info script]] testlib.tcl]

set work [file join $root build tests stress]
file mkdir $work
file copy -force [file join $cases stress_tiny.spice] [file join $cases stress_tiny_tb.spice] \
    [file join $cases stress_deck_tb.spice] $work
set generator [file join $root scripts stress_probes.tcl]

# Generate the probes and simulate a bench with given gate levels, either with
# the circuit in subcircuit tiny or with its parts at the bench's top level
proc run_tiny {low high {bench stress_tiny_tb.spice}} {
    global work generator
    if {$bench eq "stress_tiny_tb.spice"} {
        exec tclsh $generator [file join $work probes.spice] tiny xtiny [file join $work stress_tiny.spice]
    } else {
        exec tclsh $generator [file join $work probes.spice] - "" [file join $work $bench] \
            [file join $work stress_tiny.spice]
    }
    set in [open [file join $work $bench]]
    set deck [read $in]
    close $in
    set deck [regsub {\.param low=\S+ high=\S+} $deck ".param low=$low high=$high"]
    set out [open [file join $work run.spice] w]
    puts $out $deck
    close $out
    set status [catch {exec sh -c "cd $work && ngspice -b run.spice" 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return [list $status $figures $output]
}

# n1 pulses to 5.2 V; the worse 5 V device is the one whose gate is lower
lassign [run_tiny 1.0 0.5] status figures output
check "tiny bench runs" {$status == 0}
check "peak 4.7 V with n3 lower" {[near $figures peak_v 4.7 0.001]}
check "found on xi2's 5 V device" {[string match "*5 V device at xtiny.xi2.xm1 *" $output]}
check "1.8 V peak 5.2 V" {[near $figures peak_thin_v 5.2 0.001]}

check "well reverse from -4.7 V" {[near $figures well_reverse_min -4.7 0.001]}
check "well reverse to 0.5 V" {[near $figures well_reverse_max 0.5 0.001]}

lassign [run_tiny 0.3 1.0] status figures output
check "peak 4.9 V with n2 lower" {[near $figures peak_v 4.9 0.001]}
check "found on xi1's 5 V device" {[string match "*5 V device at xtiny.xi1.xm1 *" $output]}
check "well reverse from -4.2 V" {[near $figures well_reverse_min -4.2 0.001]}

# The same circuit with its parts at the top level of the bench
lassign [run_tiny 1.0 0.5 stress_deck_tb.spice] status figures output
check "top-level bench runs" {$status == 0}
check "top-level peak 4.7 V" {[near $figures peak_v 4.7 0.001]}
check "top-level names have no prefix" {[string match "*5 V device at xb.xm1 *" $output]}
check "top-level well reverse from -4.7 V" {[near $figures well_reverse_min -4.7 0.001]}

# Broken netlists must fail
set status [catch {exec tclsh $generator [file join $work probes.spice] missing xtiny [file join $work stress_tiny.spice]} output]
check "unknown top fails" {$status != 0}
set status [catch {exec tclsh $generator [file join $work probes.spice] tiny xtiny [file join $work no_such.spice]} output]
check "missing netlist fails" {$status != 0}
set broken [file join $work broken.spice]
set out [open $broken w]
puts $out ".subckt tiny n1 n2 n3\nxi1 n1 n2 inner\n.ends"
close $out
set status [catch {exec tclsh $generator [file join $work probes.spice] tiny xtiny $broken} output]
check "wrong port count fails" {$status != 0}

finish test_stress_probes
