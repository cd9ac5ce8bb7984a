#!/usr/bin/env tclsh
# Tests of the channel model in Icarus

source [file join [file dirname [info script]] testlib.tcl]

set sources [lmap path {rtl/reset_sync.sv rtl/cal_fsm.sv rtl/phase_seq.sv rtl/stim_ctrl.sv
                        model/channel_model.sv model/stim_model.sv benches/model/model_tb.sv} {
    file join $root $path
}]
file mkdir [file join $root build tests]
set image [file join $root build tests model_tb.vvp]

# Run the model bench with some parameters and return its figures
proc run_model {label parameters} {
    global sources image
    set overrides {}
    dict for {name value} $parameters {
        lappend overrides -P model_tb.$name=$value
    }
    puts "run: model with $label"
    if {[catch {exec iverilog -g2012 -Wall {*}$overrides -o $image {*}$sources 2>@1} output] ||
        [catch {exec vvp -n $image 2>@1} output]} {
        puts $output
        return {}
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# Design values: 31 units of 4 uA, gain 4, so 496 uA and 49.6 nC a phase at trim 32
set figures [run_model "design values" {}]
check "design values end at trim 32" {[near $figures trim_code 32 0]}
check "design values give 496 uA" {[near $figures model_fullscale_ua 496.0 0.5]}
check "design values give 49.6 nC a phase" {[near $figures model_cathodic_nc 49.6 0.05] &&
    [near $figures model_anodic_nc 49.6 0.05]}
check "design values balance within 0.05 %" {[dict exists $figures model_mismatch_pct] &&
    [dict get $figures model_mismatch_pct] < 0.05}

# A sink that needs n steps of 0.25 % more current ends at trim 32 + n. The
# balance then lies on a step, half a step from the search's rounding edges,
# so the dividers' 0.3 uA cannot move it. Beyond the range the search stops
# at an end.
foreach {steps expected} {-30 2 -8 24 12 44 31 63} {
    set error [format %.6f [expr {1.0 / (1 + 0.0025 * $steps) - 1}]]
    set figures [run_model "sink_error $error" [dict create sink_error $error]]
    check "sink_error $error ends at trim $expected" {[near $figures trim_code $expected 0]}
}
foreach {error expected} {0.12 0 -0.12 63} {
    set figures [run_model "sink_error $error" [dict create sink_error $error]]
    check "sink_error $error stops at trim $expected" {[near $figures trim_code $expected 0]}
}

# A comparator offset beyond the clamps keeps or drops every bit
foreach {offset expected} {600 0 -600 63} {
    set figures [run_model "comp_offset_mv $offset" [dict create comp_offset_mv $offset]]
    check "comp_offset_mv $offset ends at trim $expected" {[near $figures trim_code $expected 0]}
}

# Half the unit current halves the phase current
set figures [run_model "unit_ua 2" {unit_ua 2.0}]
check "unit_ua 2 gives 248 uA" {[near $figures model_fullscale_ua 248.0 0.3]}

finish test_model
