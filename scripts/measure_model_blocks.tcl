#!/usr/bin/env tclsh
# Model parameters from the block operating points

source [file join [file dirname [info script]] waveform.tcl]

proc fail {message} {
    puts stderr "measure_model_blocks: $message"
    exit 1
}

# Rows of blocks.dat by trim and half step
proc read_settings {path} {
    set settings [dict create]
    foreach values [waveform::rows $path {trim half i_dac i_source i_copy i_sink}] {
        lassign $values trim half dac source copy sink
        dict set settings [expr {int($trim)}],[expr {int($half)}] \
            [dict create dac $dac source $source copy $copy sink $sink]
    }
    foreach key {32,1 32,0 33,0 34,0 36,0 40,0 48,0 0,0} {
        if {![dict exists $settings $key]} {
            error "$path has no row for trim [string map {, { half }} $key]"
        }
    }
    return $settings
}

proc sink {settings key} {
    return [dict get $settings $key sink]
}

if {[catch {waveform::inputs $argv {blocks.dat}} paths]} {
    fail $paths
}

if {[catch {
    set settings [read_settings [lindex $paths 0]]

    # Gains at code 31 with the trim at mid-code and the half step on
    set dac    [dict get $settings 32,1 dac]
    set source [dict get $settings 32,1 source]
    set copy   [dict get $settings 32,1 copy]
    set mid    [sink $settings 32,1]
    if {$dac <= 0 || $source <= 0 || $copy <= 0 || $mid <= 0} {
        error "a current at mid-code is not positive (DAC $dac, source $source, copy $copy, sink $mid uA)"
    }
    set unit [expr {$dac / 31.0}]
    set sink_error [expr {$mid / $source - 1}]

    # Branch weights as shares of the mid-code output, so that base, t5 and the
    # half step add up to 1 there
    set weights {}
    foreach bit {0 1 2 3 4} {
        lappend weights [expr {([sink $settings [expr {32 + (1 << $bit)}],0] - [sink $settings 32,0]) / $mid}]
    }
    lappend weights [expr {([sink $settings 32,0] - [sink $settings 0,0]) / $mid}]
    set half [expr {($mid - [sink $settings 32,0]) / $mid}]
    set base [expr {[sink $settings 0,0] / $mid}]
    foreach weight [concat $weights [list $half $base]] {
        if {$weight <= 0} {
            error "a trim branch or the base adds no current (weights $weights, half $half, base $base)"
        }
    }

    # Trim code, half step off, that brings the sink nearest the source, and the
    # net current left there
    set balance 0
    set best 1e99
    for {set code 0} {$code < 64} {incr code} {
        set share $base
        foreach bit {0 1 2 3 4 5} weight $weights {
            if {$code & (1 << $bit)} {
                set share [expr {$share + $weight}]
            }
        }
        set net [expr {$source - $mid * $share}]
        if {abs($net) < abs($best)} {
            set best $net
            set balance $code
        }
    }

    puts [format "unit_ua = %.5f" $unit]
    puts [format "source_gain = %.6f" [expr {$source / $dac}]]
    puts [format "copy_gain = %.6f" [expr {$copy / $dac}]]
    puts [format "sink_mirror_gain = %.6f" [expr {$mid / $copy}]]
    puts [format "sink_error = %.7f" $sink_error]
    puts [format "sink_error_pct = %.4f" [expr {100 * $sink_error}]]
    puts [format "base_weight = %.7f" $base]
    foreach bit {0 1 2 3 4 5} weight $weights {
        puts [format "weight_t%d = %.7f" $bit $weight]
    }
    puts [format "half_weight = %.7f" $half]
    puts "balance_trim = $balance"
    puts [format "balance_net_ua = %.4f" $best]
} message]} {
    fail $message
}
