#!/usr/bin/env tclsh
# Model against transistors, charge of each full-scale phase

set here [file dirname [info script]]
source [file join $here waveform.tcl]
source [file join $here figures.tcl]

proc fail {message} {
    puts stderr "measure_model_charge: $message"
    exit 1
}

# Charge of one phase over a window, of the given sign
proc phase_charge {times current start stop sign name} {
    set signed [lmap value $current {expr {$sign * $value}}]
    set charge [waveform::integral $times $signed $start $stop]
    if {$charge <= 0} {
        error "no $name charge between $start and $stop"
    }
    return $charge
}

if {[catch {waveform::inputs $argv {model.log cycle.dat}} paths]} {
    fail $paths
}
lassign $paths model_path cycle_path

if {[catch {
    set model [figures::read $model_path \
        {trim_code model_cathodic_nc model_anodic_nc model_fullscale_ua model_mismatch_pct}]
    set table [waveform::read $cycle_path]
    set times   [waveform::column $table time]
    set current [waveform::column $table i_we]
    set sink    [waveform::column $table sink]
    set source  [waveform::column $table source]

    # Windows as in the stim bench: from 2 us before the cathodic drive, split in
    # the gap, to 5 us after the anodic drive
    set level [expr {[waveform::maximum $sink] / 2}]
    set sink_rise   [waveform::crossing $times $sink $level rise]
    set sink_fall   [waveform::crossing $times $sink $level fall $sink_rise]
    set source_rise [waveform::crossing $times $source $level rise $sink_fall]
    set source_fall [waveform::crossing $times $source $level fall $source_rise]
    set split [expr {($sink_fall + $source_rise) / 2}]
    set cathodic [phase_charge $times $current [expr {$sink_rise - 2e-6}] $split -1 cathodic]
    set anodic [phase_charge $times $current $split [expr {$source_fall + 5e-6}] 1 anodic]

    # Worst phase of the two
    set cathodic_nc [expr {1e9 * $cathodic}]
    set anodic_nc [expr {1e9 * $anodic}]
    set cathodic_error [expr {100 * ([dict get $model model_cathodic_nc] - $cathodic_nc) / $cathodic_nc}]
    set anodic_error [expr {100 * ([dict get $model model_anodic_nc] - $anodic_nc) / $anodic_nc}]

    puts [format "transistor_cathodic_nc = %.5f" $cathodic_nc]
    puts [format "transistor_anodic_nc = %.5f" $anodic_nc]
    puts [format "cathodic_error_pct = %.4f" $cathodic_error]
    puts [format "anodic_error_pct = %.4f" $anodic_error]
    puts [format "charge_error_pct = %.4f" [expr {max(abs($cathodic_error), abs($anodic_error))}]]
} message]} {
    fail $message
}
