#!/usr/bin/env tclsh
# Stim bench figures

source [file join [file dirname [info script]] waveform.tcl]

proc fail {message} {
    puts stderr "measure_stim: $message"
    exit 1
}

# Charge, width and end of one phase of the electrode current. The phase level
# is the median inside the window, so switching spikes do not set it.
proc phase {times current start stop sign} {
    set polarity {}
    set inside {}
    foreach t $times value $current {
        set signed [expr {$sign * $value}]
        lappend polarity $signed
        if {$t > $start && $t < $stop} {
            lappend inside $signed
        }
    }
    set charge [waveform::integral $times $polarity $start $stop]
    if {$charge <= 0 || [llength $inside] < 3} {
        error "no [expr {$sign > 0 ? "anodic" : "cathodic"}] charge between $start and $stop"
    }
    set sorted [lsort -real $inside]
    set level [lindex $sorted [expr {[llength $sorted] / 2}]]
    if {$level <= 0} {
        error "no [expr {$sign > 0 ? "anodic" : "cathodic"}] phase between $start and $stop"
    }
    set rise [waveform::crossing $times $polarity [expr {$level / 2}] rise $start]
    set fall [waveform::crossing $times $polarity [expr {$level / 2}] fall $rise]
    return [dict create charge $charge rise $rise fall $fall \
        current [expr {$charge / ($fall - $rise)}]]
}

# Figures of one cathodic-first cycle
proc cycle {table start} {
    set times    [waveform::column $table time]
    set current  [waveform::column $table i_we]
    set cathodic [waveform::column $table cathodic]
    set anodic   [waveform::column $table anodic]
    set level [expr {[waveform::maximum $cathodic] / 2}]

    set cathodic_rise [waveform::crossing $times $cathodic $level rise $start]
    set anodic_rise   [waveform::crossing $times $anodic $level rise $cathodic_rise]
    set anodic_fall   [waveform::crossing $times $anodic $level fall $anodic_rise]

    # Integrate each phase with its edges, and stop 5 us after the second
    set first [phase $times $current $cathodic_rise $anodic_rise -1]
    set end_guess [expr {$anodic_fall + 4e-6}]
    set second [phase $times $current $anodic_rise $end_guess 1]
    set residual_time [expr {[dict get $second fall] + 5e-6}]
    set second [phase $times $current $anodic_rise $residual_time 1]

    set cathodic_charge [dict get $first charge]
    set anodic_charge   [dict get $second charge]
    set mean [expr {($anodic_charge + $cathodic_charge) / 2}]
    return [dict create \
        start $cathodic_rise \
        residual_time $residual_time \
        anodic_charge $anodic_charge \
        mismatch_pct [expr {100 * abs($anodic_charge - $cathodic_charge) / $mean}] \
        current_ua [expr {1e6 * ([dict get $first current] + [dict get $second current]) / 2}]]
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

    # Full-scale cycle, then the code-4 cycle
    set full  [cycle $table $finish]
    set small [cycle $table [expr {[dict get $full start] + 10e-6}]]
    set period [expr {[dict get $small start] - [dict get $full start]}]

    puts [format "charge_mismatch_pct = %.4f" [dict get $full mismatch_pct]]
    puts [format "fullscale_ua = %.3f" [dict get $full current_ua]]
    puts [format "code4_mismatch_pct = %.4f" [dict get $small mismatch_pct]]

    # Supply current beyond the load over the full-scale cycle
    set supply {}
    foreach a [waveform::column $table i_vh] b [waveform::column $table i_vdd] \
            c [waveform::column $table i_vr1] d [waveform::column $table i_vr2] {
        lappend supply [expr {$a + $b + $c + $d}]
    }
    set begin [dict get $full start]
    set drawn [waveform::integral $times $supply $begin [expr {$begin + $period}]]
    set overhead [expr {($drawn - [dict get $full anodic_charge]) / $period}]
    puts [format "overhead_ua = %.3f" [expr {1e6 * $overhead}]]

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
