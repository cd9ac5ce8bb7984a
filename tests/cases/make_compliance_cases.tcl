#!/usr/bin/env tclsh
# Synthetic compliance bench waveforms
#
# Generates the compliance_*.dat cases beside this script. The files are
# committed with this generator, which writes them again when run.

set here [file dirname [file normalize [info script]]]

# Current that starts at the phase value and droops to its end value in 50 us
proc phase_points {start stop first last} {
    set edge 10e-9
    return [list $start 0 [expr {$start + $edge}] $first [expr {$start + 50e-6}] $last \
        $stop $last [expr {$stop + $edge}] 0]
}

# Phase currents are {first last} pairs: the 1 kOhm sink and source, then into
# 5 kOhm the cathodic-first sink and source and the anodic-first source and sink
proc write_case {name low_sink low_source high_sink high_source_second high_source high_sink_second {garble 0} {drop {}} {stop 845e-6}} {
    global here
    set low [concat {0 0} [phase_points 22e-6 122e-6 [expr {-1.0 * [lindex $low_sink 0]}] [expr {-1.0 * [lindex $low_sink 1]}]] \
        [phase_points 142e-6 242e-6 [lindex $low_source 0] [lindex $low_source 1]] [list $stop 0]]
    set high [concat {0 0} [phase_points 322e-6 422e-6 [expr {-1.0 * [lindex $high_sink 0]}] [expr {-1.0 * [lindex $high_sink 1]}]] \
        [phase_points 442e-6 542e-6 [lindex $high_source_second 0] [lindex $high_source_second 1]] \
        [phase_points 622e-6 722e-6 [lindex $high_source 0] [lindex $high_source 1]] \
        [phase_points 742e-6 842e-6 [expr {-1.0 * [lindex $high_sink_second 0]}] [expr {-1.0 * [lindex $high_sink_second 1]}]] \
        [list $stop 0]]
    set sink {0 0 20e-6 0 20.005e-6 1.8 120e-6 1.8 120.005e-6 0 320e-6 0 320.005e-6 1.8 420e-6 1.8 420.005e-6 0
        740e-6 0 740.005e-6 1.8 840e-6 1.8 840.005e-6 0}
    set source {0 0 140e-6 0 140.005e-6 1.8 240e-6 1.8 240.005e-6 0 440e-6 0 440.005e-6 1.8 540e-6 1.8 540.005e-6 0
        620e-6 0 620.005e-6 1.8 720e-6 1.8 720.005e-6 0}
    lappend sink $stop 0
    lappend source $stop 0
    set signals [dict create i_low $low i_high $high sink $sink source $source]
    if {$drop ne {}} {
        set signals [dict remove $signals $drop]
    }

    set breaks {}
    for {set step 0} {$step * 1e-6 <= $stop} {incr step} {
        lappend breaks [expr {$step * 1e-6}]
    }
    dict for {signal points} $signals {
        foreach {t v} $points {
            if {$t <= $stop} {
                lappend breaks $t
            }
        }
    }
    set out [open [file join $here $name] w]
    puts $out "time [dict keys $signals]"
    set row 0
    foreach t [lsort -real -unique $breaks] {
        set line [format %.9e $t]
        dict for {signal points} $signals {
            append line " " [format %.9e [value $points $t]]
        }
        incr row
        if {$row == $garble} {
            set line "$line 7"
        }
        puts $out $line
    }
    close $out
    puts "wrote $name"
}

proc value {points instant} {
    set previous_time [lindex $points 0]
    set previous_value [lindex $points 1]
    foreach {t v} [lrange $points 2 end] {
        if {$instant <= $t} {
            if {$t == $previous_time} {
                return $v
            }
            return [expr {$previous_value + ($v - $previous_value) * ($instant - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $v
    }
    return $previous_value
}

# Anodic-first source loses 3.0612 % into 5 kOhm, the others 1 %
write_case compliance_source_worse.dat {505e-6 500e-6} {495e-6 490e-6} {500e-6 495e-6} {490e-6 485.1e-6} \
    {480e-6 475e-6} {500e-6 495e-6}

# Cathodic-first sink loses 3 %, the source 1.0204 %
write_case compliance_sink_worse.dat {505e-6 500e-6} {495e-6 490e-6} {490e-6 485e-6} {490e-6 485e-6} \
    {490e-6 485e-6} {500e-6 495e-6}

# The source coming second loses 2 %, first 1 %: the worse order is taken either way
write_case compliance_second_worse.dat {505e-6 500e-6} {495e-6 490e-6} {500e-6 495e-6} {485e-6 480.2e-6} \
    {490e-6 485.1e-6} {500e-6 495e-6}

# A row with a value too many
write_case compliance_garbled.dat {505e-6 500e-6} {495e-6 490e-6} {500e-6 495e-6} {490e-6 485e-6} \
    {480e-6 475e-6} {500e-6 495e-6} 300

# No 5 kOhm current
write_case compliance_no_high.dat {505e-6 500e-6} {495e-6 490e-6} {500e-6 495e-6} {490e-6 485e-6} \
    {480e-6 475e-6} {500e-6 495e-6} 0 i_high

# Run cut off before the anodic-first cycle
write_case compliance_one_order.dat {505e-6 500e-6} {495e-6 490e-6} {500e-6 495e-6} {490e-6 485e-6} \
    {480e-6 475e-6} {500e-6 495e-6} 0 {} 545e-6
