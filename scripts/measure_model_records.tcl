#!/usr/bin/env tclsh
# Model records: mismatch draws and the sweep over the trim range

source [file join [file dirname [info script]] waveform.tcl]

proc fail {message} {
    puts stderr "measure_model_records: $message"
    exit 1
}

if {[catch {waveform::inputs $argv {draws.dat sweep.dat}} paths]} {
    fail $paths
}
lassign $paths draws_path sweep_path

if {[catch {
    # Draws: INL, mismatch at codes 1 to 31 and the trim against the ideal one
    set draws [waveform::rows $draws_path {draw trim ideal inl_source inl_sink mismatch1} 36]
    set inl_worst 0.0
    set inl_sum 0.0
    set inl_fails 0
    set mismatch_fails 0
    set trim_fails 0
    set below 0
    set at 0
    set above 0
    set offset_worst 0
    set worst 0.0
    set failed {}
    for {set code 1} {$code < 32} {incr code} {
        set code_worst($code) 0.0
        set code_sum($code) 0.0
    }
    foreach row $draws {
        lassign $row draw trim ideal inl_source inl_sink
        set inl [expr {max($inl_source, $inl_sink)}]
        set inl_worst [expr {max($inl_worst, $inl)}]
        set inl_sum [expr {$inl_sum + $inl}]
        set reasons {}
        if {$inl > 0.5} {
            incr inl_fails
            lappend reasons [format "INL %.3f LSB" $inl]
        }

        set draw_worst 0.0
        for {set code 1} {$code < 32} {incr code} {
            set mismatch [lindex $row [expr {4 + $code}]]
            set code_worst($code) [expr {max($code_worst($code), abs($mismatch))}]
            set code_sum($code) [expr {$code_sum($code) + $mismatch}]
            if {abs($mismatch) > $draw_worst} {
                set draw_worst [expr {abs($mismatch)}]
                set draw_code $code
            }
        }
        if {$draw_worst > $worst} {
            set worst $draw_worst
            set worst_code $draw_code
            set worst_draw [expr {int($draw)}]
        }
        if {$draw_worst > 1.0} {
            incr mismatch_fails
            lappend reasons [format "mismatch %.3f %% at code %d" $draw_worst $draw_code]
        }

        set offset [expr {int($trim) - int($ideal)}]
        if {$offset < 0} {
            incr below
        } elseif {$offset > 0} {
            incr above
        } else {
            incr at
        }
        set offset_worst [expr {max($offset_worst, abs($offset))}]
        if {abs($offset) > 1} {
            incr trim_fails
            lappend reasons "trim [expr {int($trim)}] against [expr {int($ideal)}]"
        }
        if {[llength $reasons]} {
            lappend failed "[expr {int($draw)}]: [join $reasons {, }]"
        }
    }
    set count [llength $draws]
    puts "draws = $count"
    puts [format "inl_worst_lsb = %.4f" $inl_worst]
    puts [format "inl_mean_lsb = %.4f" [expr {$inl_sum / $count}]]
    puts "inl_fails = $inl_fails"
    puts [format "mismatch_worst_pct = %.4f" $worst]
    puts "mismatch_worst_code = $worst_code"
    puts "mismatch_worst_draw = $worst_draw"
    puts "mismatch_fails = $mismatch_fails"
    for {set code 1} {$code < 32} {incr code} {
        puts [format "mismatch_code%d_worst_pct = %.4f" $code $code_worst($code)]
        puts [format "mismatch_code%d_mean_pct = %.4f" $code [expr {$code_sum($code) / $count}]]
    }
    puts "trim_below_ideal = $below"
    puts "trim_at_ideal = $at"
    puts "trim_above_ideal = $above"
    puts "trim_offset_worst = $offset_worst"
    puts "trim_fails = $trim_fails"
    foreach line $failed {
        puts "failed draw $line"
    }

    # Sweep: the span around zero over which calibration leaves at most 1 %
    set sweep [waveform::rows $sweep_path {sink_error_pct trim ideal mismatch31_pct} 4]
    set centre -1
    set index 0
    foreach row $sweep {
        if {$centre < 0 || abs([lindex $row 0]) < abs([lindex $sweep $centre 0])} {
            set centre $index
        }
        incr index
    }
    if {abs([lindex $sweep $centre 3]) > 1.0} {
        error "the sweep leaves more than 1 % at its point nearest zero sink error"
    }
    set low $centre
    while {$low > 0 && abs([lindex $sweep [expr {$low - 1}] 3]) <= 1.0} {
        incr low -1
    }
    set high $centre
    while {$high < [llength $sweep] - 1 && abs([lindex $sweep [expr {$high + 1}] 3]) <= 1.0} {
        incr high
    }
    if {$low == 0 || $high == [llength $sweep] - 1} {
        error "the sweep never leaves the calibration's range, so it is too narrow"
    }

    # Within the range, away from the trim's ends, only the rounding remains
    set rounding_worst 0.0
    set rounding_offset 0
    foreach row [lrange $sweep $low $high] {
        lassign $row error trim ideal mismatch
        if {$trim > 0 && $trim < 63} {
            set rounding_worst [expr {max($rounding_worst, abs($mismatch))}]
            set rounding_offset [expr {max($rounding_offset, abs(int($trim) - int($ideal)))}]
        }
    }
    puts "sweep_points = [llength $sweep]"
    puts [format "range_low_pct = %.4f" [lindex $sweep $low 0]]
    puts [format "range_high_pct = %.4f" [lindex $sweep $high 0]]
    puts [format "rounding_worst_pct = %.4f" $rounding_worst]
    puts "rounding_trim_offset_worst = $rounding_offset"
} message]} {
    fail $message
}
