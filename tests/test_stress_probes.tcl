#!/usr/bin/env tclsh
# Tests of the stress probe generator

source [file join [file dirname [info script]] testlib.tcl]

set work [file join $root build tests stress]
file mkdir $work
file copy -force [file join $cases stress_tiny.spice] [file join $cases stress_tiny_tb.spice] \
    [file join $cases stress_deck_tb.spice] [file join $cases stress_passives.spice] \
    [file join $cases stress_passives_tb.spice] [file join $cases stress_extracted.spice] \
    [file join $cases stress_extracted_tb.spice] $work
set generator [file join $root scripts stress_probes.tcl]

# Simulate a bench with its .param line replaced; return status, figures and output
proc simulate {bench parameters} {
    global work
    set in [open [file join $work $bench]]
    set deck [read $in]
    close $in
    set deck [regsub {\.param [^\n]*} $deck ".param $parameters"]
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

# Generate the probes and simulate with given gate levels, either with the
# circuit in subcircuit tiny or with its parts at the bench's top level
proc run_tiny {low high {bench stress_tiny_tb.spice}} {
    global work generator
    if {$bench eq "stress_tiny_tb.spice"} {
        exec tclsh $generator [file join $work probes.spice] tiny xtiny [file join $work stress_tiny.spice]
    } else {
        exec tclsh $generator [file join $work probes.spice] - "" [file join $work $bench] \
            [file join $work stress_tiny.spice]
    }
    return [simulate $bench "low=$low high=$high"]
}

# n1 pulses to 5.2 V; the worse 5 V device is the one whose gate is lower
lassign [run_tiny 1.0 0.5] status figures output
check "tiny bench runs" {$status == 0}
check "peak 4.7 V with n3 lower" {[near $figures peak_v 4.7 0.001]}
check "found on xi2's 5 V device" {[string match "*5 V device at xtiny.xi2.xm1 *" $output]}
check "1.8 V peak 5.2 V" {[near $figures peak_thin_v 5.2 0.001]}

check "p-well forward 4.7 V" {[near $figures well_forward_v 4.7 0.001]}
check "p-well reverse to 0.5 V" {[near $figures pwell_reverse_max 0.5 0.001]}

lassign [run_tiny 0.3 1.0] status figures output
check "peak 4.9 V with n2 lower" {[near $figures peak_v 4.9 0.001]}
check "found on xi1's 5 V device" {[string match "*5 V device at xtiny.xi1.xm1 *" $output]}
check "p-well forward 4.2 V" {[near $figures well_forward_v 4.2 0.001]}

# The same circuit with its parts at the top level of the bench
lassign [run_tiny 1.0 0.5 stress_deck_tb.spice] status figures output
check "top-level bench runs" {$status == 0}
check "top-level peak 4.7 V" {[near $figures peak_v 4.7 0.001]}
check "top-level names have no prefix" {[string match "*5 V device at xb.xm1 *" $output]}
check "top-level p-well forward 4.7 V" {[near $figures well_forward_v 4.7 0.001]}

# MIM capacitors, resistors and n-wells, each the worst in one of two runs,
# and the 1.8 V peak against the logic supply
proc run_passives {mid low well} {
    global work generator
    exec tclsh $generator -logic vlogic [file join $work probes.spice] passives xp \
        [file join $work stress_passives.spice]
    return [simulate stress_passives_tb.spice "mid=$mid low=$low well=$well vlogic=1.8"]
}

lassign [run_passives 1.0 2.0 -0.2] status figures output
check "passives bench runs" {$status == 0}
check "MIM plates 5 V" {[near $figures peak_v 5.0 0.001]}
check "found on the MIM" {[string match "*5 V device at xp.xcap plates*" $output]}
check "1.8 V peak 200 mV over the logic supply" {[near $figures thin_over_mv 200 0.5]}
check "n-well forward 0.2 V" {[near $figures nwell_forward_v 0.2 0.001]}
check "p-well not forward" {[near $figures well_forward_v 0 0.001]}
check "p-well reverse 1.2 V" {[near $figures pwell_reverse_max 1.2 0.001]}
check "counts every class" {[string match "*1 5 V transistors, 1 1.8 V transistors, 1 MIM capacitors, 1 resistors, 1 p-well and 1 n-well*" $output]}

lassign [run_passives 2.5 0.2 2.8] status figures output
check "resistor ends 5.8 V" {[near $figures peak_v 5.8 0.001]}
check "found on the resistor" {[string match "*5 V device at xp.xres ends*" $output]}
check "1.8 V peak under the logic supply gives 0" {[near $figures thin_over_mv 0 0.001]}
check "p-well forward 0.3 V" {[near $figures well_forward_v 0.3 0.001]}
check "n-well not forward" {[near $figures nwell_forward_v 0 0.001]}
check "n-well reverse 2.8 V" {[near $figures nwell_reverse_max 2.8 0.001]}

# A drawn leg of two snakes whose joint lags its ends, each snake the worse in
# one run: the probes read each snake, not the leg's ends
proc run_extracted {start step bottom} {
    global work generator
    exec tclsh $generator [file join $work probes.spice] leg xleg [file join $work stress_extracted.spice]
    return [simulate stress_extracted_tb.spice "start=$start step=$step bottom=$bottom"]
}

lassign [run_extracted 1.0 6 2.0] status figures output
check "extracted bench runs" {$status == 0}
check "top snake 5 V, above the leg's 4 V" {[near $figures peak_v 5.0 0.01]}
check "found on the top snake" {[string match "*5 V device at xleg.x0 ends*" $output]}
check "counts both snakes" {[string match "*1 5 V transistors, 0 1.8 V transistors, 0 MIM capacitors, 2 resistors*" $output]}

lassign [run_extracted 1.0 0.5 5.8] status figures output
check "bottom snake 4.8 V" {[near $figures peak_v 4.8 0.01]}
check "found on the bottom snake" {[string match "*5 V device at xleg.x1 ends*" $output]}

# A subcircuit given twice, as a schematic and its extracted netlist, must fail
set status [catch {exec tclsh $generator [file join $work probes.spice] leg xleg \
    [file join $work stress_extracted.spice] [file join $work stress_extracted.spice]} output]
check "subcircuit given twice fails" {$status != 0 && [string match "*defined twice*" $output]}

# A kit device with no stress rule must fail
set unknown [file join $work unknown.spice]
set out [open $unknown w]
puts $out ".subckt odd a b\nxm1 a b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\nxvar a b sky130_fd_pr__cap_var_lvt w=1 l=1\n.ends"
close $out
set status [catch {exec tclsh $generator [file join $work probes.spice] odd xodd $unknown} output]
check "kit device with no rule fails" {$status != 0 && [string match "*no stress rule*" $output]}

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
