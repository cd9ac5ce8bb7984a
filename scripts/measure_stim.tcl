#!/usr/bin/env tclsh
# Stim bench figures

source [file join [file dirname [info script]] waveform.tcl]

proc fail {message} {
    puts stderr "measure_stim: $message"
    exit 1
}

# Charge, level, current and onset peak of one phase. The charge is taken
# over the window, edges included. The level is the median of the current
# while the logic drives the phase, so switching spikes do not set it, and the
# current is the charge over that drive time.
proc phase {times current start stop sign on off} {
    set name [expr {$sign > 0 ? "anodic" : "cathodic"}]
    set polarity {}
    set inside {}
    set onset 0.0
    set onset_start [expr {$on - 1.5e-6}]
    set onset_stop [expr {$on + 1e-6}]
    foreach t $times value $current {
        set signed [expr {$sign * $value}]
        lappend polarity $signed
        if {$t > $on && $t < $off} {
            lappend inside $signed
        }
        if {$t >= $onset_start && $t <= $onset_stop && abs($value) > $onset} {
            set onset [expr {abs($value)}]
        }
    }
    set charge [waveform::integral $times $polarity $start $stop]
    if {$charge <= 0 || [llength $inside] < 3} {
        error "no $name charge between $start and $stop"
    }
    set sorted [lsort -real $inside]
    set level [lindex $sorted [expr {[llength $sorted] / 2}]]
    if {$level <= 0} {
        error "no $name phase between $on and $off"
    }
    return [dict create charge $charge level $level \
        current [expr {$charge / ($off - $on)}] onset_ratio [expr {$onset / $level}]]
}

# Figures of one cathodic-first cycle, its windows set by the logic's drive
# of the sink and the source
proc cycle {table start} {
    set times   [waveform::column $table time]
    set current [waveform::column $table i_we]
    set sink    [waveform::column $table sink_on]
    set source  [waveform::column $table source_on]
    set level [expr {[waveform::maximum $sink] / 2}]

    set sink_rise   [waveform::crossing $times $sink $level rise $start]
    set sink_fall   [waveform::crossing $times $sink $level fall $sink_rise]
    set source_rise [waveform::crossing $times $source $level rise $sink_fall]
    set source_fall [waveform::crossing $times $source $level fall $source_rise]

    # Start before the short opens, split in the gap, stop 5 us after the second phase
    set begin [expr {$sink_rise - 2e-6}]
    set split [expr {($sink_fall + $source_rise) / 2}]
    set residual_time [expr {$source_fall + 5e-6}]
    set first  [phase $times $current $begin $split -1 $sink_rise $sink_fall]
    set second [phase $times $current $split $residual_time 1 $source_rise $source_fall]

    set cathodic_charge [dict get $first charge]
    set anodic_charge   [dict get $second charge]
    set mean [expr {($anodic_charge + $cathodic_charge) / 2}]
    return [dict create \
        start $begin \
        end $source_fall \
        residual_time $residual_time \
        anodic_charge $anodic_charge \
        mismatch_pct [expr {100 * abs($anodic_charge - $cathodic_charge) / $mean}] \
        current_ua [expr {1e6 * ([dict get $first current] + [dict get $second current]) / 2}] \
        onset_ratio [expr {max([dict get $first onset_ratio], [dict get $second onset_ratio])}]]
}

if {[catch {waveform::load $argv stim.dat} table]} {
    fail $table
}

if {[catch {
    set times [waveform::column $table time]

    # Calibration time from reset release to cal_done
    set reset [waveform::column $table cal_rst_n]
    set done  [waveform::column $table cal_done]
    set level [expr {[waveform::maximum $reset] / 2}]
    set release [waveform::crossing $times $reset $level rise]
    set finish  [waveform::crossing $times $done $level rise $release]
    puts [format "cal_time_us = %.3f" [expr {1e6 * ($finish - $release)}]]

    # Full-scale cycle
    set full [cycle $table $finish]
    puts [format "charge_mismatch_pct = %.4f" [dict get $full mismatch_pct]]
    puts [format "fullscale_ua = %.3f" [dict get $full current_ua]]
    puts [format "onset_ratio = %.3f" [dict get $full onset_ratio]]

    # Code-4 cycle and supply current, which a mismatch sample leaves out
    set sample [lindex [waveform::column $table sample_run] 0]
    if {$sample != 0 && $sample != 1} {
        error "sample_run is $sample, not 0 or 1"
    }
    if {$sample == 1} {
        puts "measure_stim: a mismatch sample, which stops after the full-scale cycle, so the code-4 and supply figures are not given"
    } else {
        set small [cycle $table [dict get $full end]]
        set period [expr {[dict get $small start] - [dict get $full start]}]
        puts [format "code4_mismatch_pct = %.4f" [dict get $small mismatch_pct]]
        puts [format "code4_onset_ratio = %.3f" [dict get $small onset_ratio]]

        set supply {}
        foreach a [waveform::column $table i_vh] b [waveform::column $table i_vdd] \
                c [waveform::column $table i_vr1] d [waveform::column $table i_vr2] {
            lappend supply [expr {$a + $b + $c + $d}]
        }
        set begin [dict get $full start]
        set drawn [waveform::integral $times $supply $begin [expr {$begin + $period}]]
        set overhead [expr {($drawn - [dict get $full anodic_charge]) / $period}]
        puts [format "overhead_ua = %.3f" [expr {1e6 * $overhead}]]
    }

    # Residual before the short, which must still be open
    set instant [dict get $full residual_time]
    set gate [waveform::at $times [waveform::column $table short_gate] $instant]
    set we   [waveform::at $times [waveform::column $table v_we] $instant]
    set ret  [waveform::at $times [waveform::column $table v_ret] $instant]
    if {$gate > 1.0} {
        puts "measure_stim: the short's gate is on ([format %.2f $gate] V) when the residual is read, so residual_mv is not given"
    } else {
        puts [format "residual_mv = %.3f" [expr {1e3 * abs($we - $ret)}]]
    }
} message]} {
    fail $message
}
