# Waveform case tables

# Piecewise-linear value at an instant
proc pwl {points instant} {
    set previous_time [lindex $points 0]
    set previous_value [lindex $points 1]
    if {$instant <= $previous_time} {
        return $previous_value
    }
    foreach {t v} [lrange $points 2 end] {
        if {$instant <= $t} {
            return [expr {$previous_value + ($v - $previous_value) * ($instant - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $v
    }
    return $previous_value
}

# Write signals as a wrdata table beside this script, sampled every step up
# to stop and at every breakpoint; a garble row gets a value that is no number
proc write_case {name signals step stop {garble {}}} {
    set breaks {}
    set count [expr {round($stop / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend breaks [expr {$index * $step}]
    }
    dict for {signal points} $signals {
        foreach {t v} $points {
            if {$t <= $stop} {
                lappend breaks $t
            }
        }
    }
    set times [lsort -real -unique $breaks]
    set out [open [file join [file dirname [info script]] $name] w]
    puts $out "time [dict keys $signals]"
    set row 0
    foreach t $times {
        set line [format %.9e $t]
        dict for {signal points} $signals {
            append line " " [format %.9e [pwl $points $t]]
        }
        incr row
        if {$garble ne {} && $row == $garble} {
            set line [string map {e- x-} $line]
        }
        puts $out $line
    }
    close $out
    puts "wrote $name ([llength $times] rows)"
}
