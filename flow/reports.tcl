# Figures from the flow's reports

# Worst setup and hold slack over the corners, from the lines of timing.tcl
proc flow_slacks {text corners} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^slack\s} $line]} {
            continue
        }
        if {![regexp {^slack (\S+) (setup|hold) (-?[0-9]+\.[0-9]+)$} $line -> corner check value]} {
            error "unparsed slack line: $line"
        }
        if {[dict exists $found $corner,$check]} {
            error "slack of $corner $check printed twice"
        }
        # An unconstrained design gives an infinite slack, which must not pass
        if {abs($value) >= 1e6} {
            error "no timed path at $corner $check ($value ns)"
        }
        dict set found $corner,$check $value
    }

    set worst [dict create]
    foreach check {setup hold} {
        foreach corner $corners {
            if {![dict exists $found $corner,$check]} {
                error "no $check slack at the $corner corner"
            }
            set value [dict get $found $corner,$check]
            if {![dict exists $worst $check] || $value < [dict get $worst $check]} {
                dict set worst $check $value
            }
        }
    }
    return $worst
}

# Violations left after detailed routing, from its log and its DRC report
proc flow_route_violations {log report} {
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.?$} $log]
    if {[llength $counts] == 0} {
        error "the detailed routing log gives no violation count"
    }
    set count [lindex $counts end]
    set listed [regexp -all -line {^violation type: } $report]
    if {$listed != $count} {
        error "the routing log gives $count violations and the DRC report lists $listed"
    }
    return $count
}
