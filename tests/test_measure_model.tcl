#!/usr/bin/env tclsh
# Tests of the model bench measurements

source [file join [file dirname [info script]] testlib.tcl]

# Block parameters, with the balance on either side of mid-code
foreach {name error_pct balance net} {
    model_blocks_sink_high.dat 1.0 29 -0.5766
    model_blocks_sink_low.dat -2.0 41 -0.4092
} {
    lassign [measure measure_model_blocks.tcl $name] status figures
    check "$name runs" {$status == 0}
    check "$name unit 4 uA, source gain 4, copy gain 1" {[near $figures unit_ua 4.0 1e-4] &&
        [near $figures source_gain 4.0 1e-5] && [near $figures copy_gain 1.0 1e-5]}
    check "$name sink error $error_pct %" {[near $figures sink_error_pct $error_pct 1e-4]}
    check "$name weights of the design" {[near $figures base_weight 0.91875 1e-6] &&
        [near $figures weight_t0 0.0025 1e-6] && [near $figures weight_t3 0.02 1e-6] &&
        [near $figures weight_t5 0.08 1e-6] && [near $figures half_weight 0.00125 1e-6]}
    check "$name balances at trim $balance" {[near $figures balance_trim $balance 0]}
    check "$name leaves $net uA there" {[near $figures balance_net_ua $net 1e-4]}
}

# Node capacitance, preset level and the node's own current
lassign [measure measure_model_node.tcl model_node_reference.dat] status figures
check "node reference runs" {$status == 0}
check "node 5 pF" {[near $figures node_pf 5.0 0.001]}
check "preset level 1.5 V" {[near $figures vcm_v 1.5 1e-4]}
check "node current 0.5 uA" {[near $figures node_net_ua 0.5 1e-3]}
check "drifts +0.3 and -0.1 V/us" {[near $figures drift_first_v_per_us 0.3 1e-4] &&
    [near $figures drift_second_v_per_us -0.1 1e-4]}

# Model against transistors, the worse phase either way
foreach {name cathodic anodic worst} {
    model_cathodic_worse.log 1.0 -0.5 1.0
    model_anodic_worse.log 0.5 -1.1 1.1
} {
    lassign [measure measure_model_charge.tcl $name model_cycle_reference.dat] status figures
    check "$name runs" {$status == 0}
    check "$name transistor phases 50.0 and 49.5 nC" {[near $figures transistor_cathodic_nc 50.0 1e-4] &&
        [near $figures transistor_anodic_nc 49.5 1e-4]}
    check "$name phase errors $cathodic and $anodic %" {[near $figures cathodic_error_pct $cathodic 1e-4] &&
        [near $figures anodic_error_pct $anodic 1e-4]}
    check "$name charge error $worst %" {[near $figures charge_error_pct $worst 1e-4]}
}

# Records: the worst draw, the trims against the ideal ones, the range of the sweep
lassign [measure measure_model_records.tcl model_draws_reference.dat model_sweep_reference.dat] \
    status figures output
check "records run" {$status == 0}
check "records INL worst 0.6 LSB, mean 0.2425 LSB, one fail" {[near $figures inl_worst_lsb 0.6 1e-4] &&
    [near $figures inl_mean_lsb 0.2425 1e-4] && [near $figures inl_fails 1 0]}
check "records mismatch worst 1.5 % at code 4 of draw 2" {[near $figures mismatch_worst_pct 1.5 1e-4] &&
    [near $figures mismatch_worst_code 4 0] && [near $figures mismatch_worst_draw 2 0]}
check "records code 4 mean -0.2625 %, code 31 worst 0.9 %" {
    [near $figures mismatch_code4_mean_pct -0.2625 1e-4] && [near $figures mismatch_code31_worst_pct 0.9 1e-4]}
check "records trims 1 below, 1 at, 2 above, worst 2 steps" {[near $figures trim_below_ideal 1 0] &&
    [near $figures trim_at_ideal 1 0] && [near $figures trim_above_ideal 2 0] &&
    [near $figures trim_offset_worst 2 0] && [near $figures trim_fails 1 0]}
check "records list draws 2 and 3 as failed" {[regexp {failed draw 2:} $output] &&
    [regexp {failed draw 3:} $output] && ![regexp {failed draw [14]:} $output]}
check "sweep range -7 % to +8 %" {[near $figures range_low_pct -7.0 1e-4] &&
    [near $figures range_high_pct 8.0 1e-4]}
check "sweep rounding 0.15 %, one step off" {[near $figures rounding_worst_pct 0.15 1e-4] &&
    [near $figures rounding_trim_offset_worst 1 0]}

# Broken inputs must fail
foreach case {
    {measure_model_blocks.tcl model_blocks_no_row.dat}
    {measure_model_blocks.tcl model_blocks_garbled.dat}
    {measure_model_blocks.tcl no_such_file.dat}
    {measure_model_node.tcl model_node_swapped.dat}
    {measure_model_node.tcl model_node_one_opening.dat}
    {measure_model_node.tcl model_node_garbled.dat}
    {measure_model_node.tcl no_such_file.dat}
    {measure_model_charge.tcl model_garbled.log model_cycle_reference.dat}
    {measure_model_charge.tcl model_no_anodic.log model_cycle_reference.dat}
    {measure_model_charge.tcl model_twice.log model_cycle_reference.dat}
    {measure_model_charge.tcl model_cathodic_worse.log model_cycle_swapped.dat}
    {measure_model_charge.tcl model_cathodic_worse.log no_such_file.dat}
    {measure_model_records.tcl model_draws_garbled.dat model_sweep_reference.dat}
    {measure_model_records.tcl model_draws_reference.dat model_sweep_narrow.dat}
    {measure_model_records.tcl no_such_file.dat model_sweep_reference.dat}
} {
    lassign [measure {*}$case] status
    check "[join $case] fails" {$status != 0}
}

finish test_measure_model
