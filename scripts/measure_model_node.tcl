#!/usr/bin/env tclsh
# Calibration node capacitance from two integrations with a bench current

source [file join [file dirname [info script]] waveform.tcl]

proc fail {message} {
    puts stderr "measure_model_node: $message"
    exit 1
}

# Least-squares slope of x and mean injected current over one integration. The
# window starts 30 ns after the preset opens and ends where x has moved 80 mV,
# 1.5 us later, or where the preset closes, so the clamps never bend it.
proc integration {times x inject open close} {
    set start [expr {$open + 30e-9}]
    set stop [expr {min($open + 1.5e-6, $close)}]
    set first [waveform::at $times $x $start]
    set points {}
    foreach t $times value $x current $inject {
        if {$t < $start} {
            continue
        }
        if {$t > $stop || abs($value - $first) > 0.08} {
            break
        }
        lappend points [list $t $value $current]
    }
    set count [llength $points]
    if {$count < 5 || [lindex $points end 0] - $start < 0.1e-6} {
        error "too few points to fit after the preset opens at $open"
    }
    set sum_t 0.0
    set sum_v 0.0
    set sum_i 0.0
    foreach point $points {
        lassign $point t value current
        set sum_t [expr {$sum_t + $t}]
        set sum_v [expr {$sum_v + $value}]
        set sum_i [expr {$sum_i + $current}]
    }
    set mean_t [expr {$sum_t / $count}]
    set mean_v [expr {$sum_v / $count}]
    set product 0.0
    set square 0.0
    foreach point $points {
        lassign $point t value
        set product [expr {$product + ($t - $mean_t) * ($value - $mean_v)}]
        set square [expr {$square + ($t - $mean_t) ** 2}]
    }
    return [list [expr {$product / $square}] [expr {$sum_i / $count}]]
}

if {[catch {waveform::load $argv node.dat} table]} {
    fail $table
}

if {[catch {
    set times  [waveform::column $table time]
    set x      [waveform::column $table x]
    set preset [waveform::column $table preset]
    set inject [waveform::column $table i_inject]
    set level  [expr {[waveform::maximum $preset] / 2}]

    # Two integrations, each from a preset opening to the next closing
    set open1  [waveform::crossing $times $preset $level fall]
    set close1 [waveform::crossing $times $preset $level rise $open1]
    set open2  [waveform::crossing $times $preset $level fall $close1]
    if {[catch {waveform::crossing $times $preset $level rise $open2} close2]} {
        set close2 [lindex $times end]
    }
    lassign [integration $times $x $inject $open1 $close1] slope1 current1
    lassign [integration $times $x $inject $open2 $close2] slope2 current2

    # The node's own net current is the same in both, so it drops out
    if {$current1 == $current2} {
        error "the injected current is the same in both integrations"
    }
    set capacitance [expr {($current1 - $current2) / ($slope1 - $slope2)}]
    if {$capacitance <= 0} {
        error "the node moves against the injected current (slopes $slope1 and $slope2 V/s)"
    }
    set net [expr {$slope1 * $capacitance - $current1}]
    set vcm [waveform::integral $times $x [expr {$open1 - 0.5e-6}] $open1]

    puts [format "node_pf = %.4f" [expr {1e12 * $capacitance}]]
    puts [format "vcm_v = %.4f" [expr {$vcm / 0.5e-6}]]
    puts [format "node_net_ua = %.4f" [expr {1e6 * $net}]]
    puts [format "drift_first_v_per_us = %.4f" [expr {1e-6 * $slope1}]]
    puts [format "drift_second_v_per_us = %.4f" [expr {1e-6 * $slope2}]]
} message]} {
    fail $message
}
