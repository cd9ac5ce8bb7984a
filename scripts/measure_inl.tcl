#!/usr/bin/env tclsh
# INL bench figures

source [file join [file dirname [info script]] waveform.tcl]

proc fail {message} {
    puts stderr "measure_inl: $message"
    exit 1
}

# Largest endpoint-fit INL of one output, in steps of its own endpoint line
proc endpoint_inl {currents} {
    set last [expr {[llength $currents] - 1}]
    set first_value [lindex $currents 0]
    set step [expr {([lindex $currents end] - $first_value) / $last}]
    if {$step <= 0} {
        error "the output does not rise from code 0 to code $last"
    }
    set worst 0.0
    set code 0
    foreach current $currents {
        set error [expr {abs($current - $first_value - $code * $step) / $step}]
        if {$error > $worst} {
            set worst $error
        }
        incr code
    }
    return $worst
}

if {[catch {waveform::inputs $argv {inl.dat trim.dat}} paths]} {
    fail $paths
}
lassign $paths codes_path trims_path

if {[catch {
    # Codes 0 to 31 in order
    set rows [waveform::rows $codes_path {code i_source i_sink}]
    if {[llength $rows] != 32} {
        error "$codes_path has [llength $rows] codes, not 32"
    }
    set sources {}
    set sinks {}
    set expected 0
    foreach row $rows {
        lassign $row code source sink
        if {$code != $expected} {
            error "$codes_path gives code $code where $expected belongs"
        }
        lappend sources $source
        lappend sinks $sink
        incr expected
    }
    set source_inl [endpoint_inl $sources]
    set sink_inl [endpoint_inl $sinks]
    puts [format "inl_source_lsb = %.4f" $source_inl]
    puts [format "inl_sink_lsb = %.4f" $sink_inl]
    puts [format "inl_lsb = %.4f" [expr {max($source_inl, $sink_inl)}]]

    # Trim settings at code 31
    foreach row [waveform::rows $trims_path {trim half i_source i_sink}] {
        lassign $row trim half source sink
        set sink_at([expr {int($trim)}],[expr {int($half)}]) $sink
        set source_at([expr {int($trim)}],[expr {int($half)}]) $source
    }
    foreach key {32,1 32,0 33,0 34,0 36,0 40,0 48,0 0,0} {
        if {![info exists sink_at($key)]} {
            error "$trims_path has no row for trim [string map {, { half }} $key]"
        }
    }
    set nominal $sink_at(32,1)
    set raw [expr {100 * ($nominal - $source_at(32,1)) / $source_at(32,1)}]
    puts [format "raw_mismatch_pct = %.4f" $raw]
    foreach bit {0 1 2 3 4} {
        set trim [expr {32 + (1 << $bit)}]
        puts [format "trim_step%d_pct = %.4f" $bit \
            [expr {100 * ($sink_at($trim,0) - $sink_at(32,0)) / $nominal}]]
    }
    puts [format "trim_step5_pct = %.4f" [expr {100 * ($sink_at(32,0) - $sink_at(0,0)) / $nominal}]]
    puts [format "half_step_pct = %.4f" [expr {100 * ($nominal - $sink_at(32,0)) / $nominal}]]
} message]} {
    fail $message
}
