#!/usr/bin/env tclsh
# Cal bench figures

source [file join [file dirname [info script]] waveform.tcl]

# Drift that a decision must exceed to be judged, in volts. It is five times
# the least input that comparator_tb resolves, so offset and the preset's
# opening step cannot make a right decision look wrong.
set margin 0.020
set bits 6

proc fail {message} {
    puts stderr "measure_cal: $message"
    exit 1
}

# Every crossing of a level in one direction after a start time
proc crossings {times values level direction after} {
    set found {}
    while {![catch {waveform::crossing $times $values $level $direction $after} instant]} {
        lappend found $instant
        set after $instant
    }
    return $found
}

# Logic level of a column at an instant
proc bit_at {table name instant level} {
    set times [waveform::column $table time]
    return [expr {[waveform::at $times [waveform::column $table $name] $instant] > $level}]
}

if {[catch {waveform::load $argv cal.dat} table]} {
    fail $table
}

if {[catch {
    set times  [waveform::column $table time]
    set node   [waveform::column $table x]
    set preset [waveform::column $table preset]
    set strobe [waveform::column $table strobe]
    set reset  [waveform::column $table cal_rst_n]
    set done   [waveform::column $table cal_done]
    set level [expr {[waveform::maximum $reset] / 2}]
    if {$level < 0.5} {
        error "cal_rst_n never rises to a logic level"
    }

    # Calibration time from reset release to cal_done
    set release [waveform::crossing $times $reset $level rise]
    set finish  [waveform::crossing $times $done $level rise $release]
    puts [format "cal_time_us = %.3f" [expr {1e6 * ($finish - $release)}]]

    # One strobe for each trim bit, most significant first
    set rises [crossings $times $strobe $level rise $release]
    set falls [crossings $times $strobe $level fall $release]
    if {[llength $rises] != $bits || [llength $falls] != $bits} {
        error "[llength $rises] strobes rise and [llength $falls] fall, not $bits"
    }
    set opens [crossings $times $preset $level fall $release]

    # Judge each kept bit against the sign of the node's drift in its window,
    # from the preset opening to the strobe
    # A decided bit never changes again, so it is read at the end of the run,
    # where no edge of the logic can be mistaken for it.
    set end [lindex $times end]
    set judged 0
    set wrong 0
    set least {}
    for {set index 0} {$index < $bits} {incr index} {
        set bit [expr {$bits - 1 - $index}]
        set rise [lindex $rises $index]
        set fall [lindex $falls $index]
        if {$fall <= $rise} {
            error "strobe $index falls before it rises"
        }
        set start {}
        foreach open $opens {
            if {$open < $rise} {
                set start $open
            }
        }
        if {$start eq {} || ($index > 0 && $start < [lindex $rises [expr {$index - 1}]])} {
            error "no preset opens before strobe $index"
        }
        set drift [expr {[waveform::at $times $node $rise] - [waveform::at $times $node $start]}]
        set kept [bit_at $table trim$bit $end $level]
        set rising [expr {$drift > 0}]
        if {$least eq {} || abs($drift) < $least} {
            set least [expr {abs($drift)}]
        }
        set verdict "not judged"
        if {abs($drift) > $margin} {
            incr judged
            if {$kept != $rising} {
                incr wrong
                set verdict wrong
            } else {
                set verdict right
            }
        }
        puts [format "measure_cal: trim%d drift %+.1f mV, kept %d, %s" $bit [expr {1e3 * $drift}] $kept $verdict]
    }
    if {$judged < 3} {
        error "only $judged decisions drift by more than [expr {1e3 * $margin}] mV"
    }

    # Trim code at the end of the run
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set code [expr {2 * $code + [bit_at $table trim$bit $end $level]}]
    }
    puts "trim_code = $code"
    puts "judged_decisions = $judged"
    puts "wrong_decisions = $wrong"
    puts [format "least_drift_mv = %.1f" [expr {1e3 * $least}]]
} message]} {
    fail $message
}
