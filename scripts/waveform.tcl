# Waveform table helpers

namespace eval waveform {}

# Read an ngspice wrdata table written with wr_singlescale and wr_vecnames
proc waveform::read {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set in [open $path]
    set lines [split [string trim [::read $in]] \n]
    close $in
    if {[llength $lines] < 3} {
        error "$path holds no waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2} {
        error "$path has no vector names in its first line"
    }
    foreach name $names {
        set column($name) {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "$path line $row has [llength $values] values, not $width"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "$path line $row: '$value' is not a number"
            }
            lappend column($name) $value
        }
    }
    set table [dict create]
    foreach name $names {
        dict set table $name $column($name)
    }
    return $table
}

# Read a table of numbers whose header starts with the given columns, as rows
proc waveform::rows {path columns {width {}}} {
    if {$width eq ""} {
        set width [llength $columns]
    }
    if {![file readable $path]} {
        error "no data file $path"
    }
    set in [open $path]
    set lines [split [string trim [::read $in]] \n]
    close $in
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lrange $header 0 [expr {[llength $columns] - 1}]] ne $columns || [llength $header] != $width} {
        error "$path does not start with the header '$columns' and $width columns"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "$path line $number has [llength $values] values, not $width"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        lappend rows $values
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

# Return a named column, or fail
proc waveform::column {table name} {
    if {![dict exists $table $name]} {
        error "no column '$name' (have: [dict keys $table])"
    }
    return [dict get $table $name]
}

# Interpolate a column at one instant
proc waveform::at {times values instant} {
    set count [llength $times]
    if {$instant < [lindex $times 0] || $instant > [lindex $times end]} {
        error "instant $instant lies outside the run"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $instant} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0)}]
}

# First crossing of a level after a start time, rising or falling
proc waveform::crossing {times values level direction {after -1e99}} {
    set previous_time {}
    foreach t $times v $values {
        if {$previous_time ne {} && $t > $after} {
            set rising  [expr {$previous_value < $level && $v >= $level}]
            set falling [expr {$previous_value > $level && $v <= $level}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                set crossing [expr {$previous_time +
                    ($level - $previous_value) * ($t - $previous_time) / ($v - $previous_value)}]
                if {$crossing > $after} {
                    return $crossing
                }
            }
        }
        set previous_time $t
        set previous_value $v
    }
    error "no [expr {$direction eq "rise" ? "rising" : "falling"}] crossing of $level after $after"
}

# Trapezoidal integral between two instants
proc waveform::integral {times values start stop} {
    if {$stop <= $start} {
        error "empty interval $start to $stop"
    }
    set sum 0.0
    set previous_time $start
    set previous_value [waveform::at $times $values $start]
    foreach t $times v $values {
        if {$t <= $start} {
            continue
        }
        if {$t >= $stop} {
            break
        }
        set sum [expr {$sum + 0.5 * ($v + $previous_value) * ($t - $previous_time)}]
        set previous_time $t
        set previous_value $v
    }
    set last [waveform::at $times $values $stop]
    return [expr {$sum + 0.5 * ($last + $previous_value) * ($stop - $previous_time)}]
}

# Largest value of a column
proc waveform::maximum {values} {
    set top [lindex $values 0]
    foreach v $values {
        if {$v > $top} {
            set top $v
        }
    }
    return $top
}

# The data files of a measurement: as given on the command line, or the
# default names inside the sign-off run folder ($SIGNOFF_DIR)
proc waveform::inputs {arguments names} {
    global env
    if {[llength $arguments] == [llength $names]} {
        return $arguments
    }
    if {[llength $arguments] == 0 && [info exists env(SIGNOFF_DIR)]} {
        return [lmap name $names {file join $env(SIGNOFF_DIR) $name}]
    }
    error "give [join $names { and }] on the command line, or run with SIGNOFF_DIR set"
}

# The table of a measurement's single data file, found as waveform::inputs says
proc waveform::load {arguments name} {
    lassign [waveform::inputs $arguments [list $name]] path
    return [waveform::read $path]
}
