#!/usr/bin/env tclsh
# Compliance bench figures

source [file join [file dirname [info script]] waveform.tcl]

proc fail {message} {
    puts stderr "measure_compliance: $message"
    exit 1
}

# Mean current over the 2 us before a drive falls, after a given instant
proc end_current {times current drive after} {
    set level [expr {[waveform::maximum $drive] / 2}]
    set rise [waveform::crossing $times $drive $level rise $after]
    set fall [waveform::crossing $times $drive $level fall $rise]
    set mean [expr {[waveform::integral $times $current [expr {$fall - 2e-6}] $fall] / 2e-6}]
    return [list $fall [expr {abs($mean)}]]
}

if {[catch {waveform::load $argv compliance.dat} table]} {
    fail $table
}

if {[catch {
    set times  [waveform::column $table time]
    set low    [waveform::column $table i_low]
    set high   [waveform::column $table i_high]
    set sink   [waveform::column $table sink]
    set source [waveform::column $table source]

    # Cycle into 1 kOhm, then into 5 kOhm cathodic first and anodic first
    lassign [end_current $times $low $sink -1] sink_end sink_low
    lassign [end_current $times $low $source $sink_end] source_end source_low
    lassign [end_current $times $high $sink $source_end] sink_end sink_high
    lassign [end_current $times $high $source $sink_end] source_end source_second
    lassign [end_current $times $high $source $source_end] source_end source_high
    lassign [end_current $times $high $sink $source_end] sink_end sink_second

    # Take each output's larger change over both orders
    set sink_change [expr {100 * max(abs($sink_high - $sink_low), abs($sink_second - $sink_low)) / $sink_low}]
    set source_change [expr {100 * max(abs($source_high - $source_low), abs($source_second - $source_low)) / $source_low}]
    puts [format "sink_low_ua = %.3f" [expr {1e6 * $sink_low}]]
    puts [format "sink_high_ua = %.3f" [expr {1e6 * $sink_high}]]
    puts [format "sink_second_ua = %.3f" [expr {1e6 * $sink_second}]]
    puts [format "source_low_ua = %.3f" [expr {1e6 * $source_low}]]
    puts [format "source_high_ua = %.3f" [expr {1e6 * $source_high}]]
    puts [format "source_second_ua = %.3f" [expr {1e6 * $source_second}]]
    puts [format "compliance_pct = %.4f" [expr {max($sink_change, $source_change)}]]
} message]} {
    fail $message
}
