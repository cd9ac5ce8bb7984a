#!/usr/bin/env tclsh
# Stress probes for every transistor of a circuit

proc fail {message} {
    puts stderr "stress_probes: $message"
    exit 1
}

# Read subcircuits: name -> {ports {...} lines {...}}, with the top level of
# the first file as the circuit named "-"
proc read_subcircuits {paths} {
    array set ports_of {- {}}
    array set lines_of {- {}}
    foreach path $paths {
        if {![file readable $path]} {
            error "no netlist $path"
        }
        set in [open $path]
        set text [read $in]
        close $in

        # Join continuation lines and drop comments
        set joined {}
        foreach raw [split $text \n] {
            set line [string trim [regsub {\s[;$].*$} $raw {}]]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            if {[string index $line 0] eq "+"} {
                if {[llength $joined] == 0} {
                    error "$path starts with a continuation line"
                }
                lset joined end "[lindex $joined end] [string range $line 1 end]"
            } else {
                lappend joined $line
            }
        }

        # Sort the lines into subcircuits, skipping control sections
        set current {}
        set control 0
        foreach line $joined {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            switch -- [lindex $words 0] {
                .control {
                    set control 1
                }
                .endc {
                    set control 0
                }
                .subckt {
                    if {$current ne {}} {
                        error "$path: .subckt [lindex $words 1] inside $current"
                    }
                    set current [lindex $words 1]
                    set ports_of($current) {}
                    set lines_of($current) {}
                    foreach word [lrange $words 2 end] {
                        if {[string match *=* $word] || $word eq "params:"} {
                            break
                        }
                        lappend ports_of($current) $word
                    }
                }
                .ends {
                    if {$current eq {}} {
                        error "$path: .ends outside a subcircuit"
                    }
                    set current {}
                }
                default {
                    if {$control} {
                        continue
                    }
                    if {$current ne {}} {
                        lappend lines_of($current) $words
                    } elseif {$path eq [lindex $paths 0]} {
                        lappend lines_of(-) $words
                    }
                }
            }
        }
        if {$current ne {}} {
            error "$path: subcircuit $current has no .ends"
        }
    }
    set circuits [dict create]
    foreach name [array names ports_of] {
        dict set circuits $name [dict create ports $ports_of($name) lines $lines_of($name)]
    }
    return $circuits
}

# Kit transistors: 5 V thick oxide or 1.8 V, and the p-well to deep n-well
# junction; other kit devices are not probed
proc device_class {name} {
    if {$name eq "sky130_fd_pr__model__parasitic__diode_pw2dn"} {
        return well
    }
    if {[regexp {^sky130_fd_pr__[np]fet_g5v0d10v5$} $name]} {
        return thick
    }
    if {[regexp {^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$} $name]} {
        return thin
    }
    return {}
}

# Walk the hierarchy and collect {path class d g s b} for every transistor
proc flatten {circuits name path nets} {
    if {![dict exists $circuits $name]} {
        error "no subcircuit $name"
    }
    set ports [dict get $circuits $name ports]
    if {[llength $ports] != [llength $nets]} {
        error "$path: $name has [llength $ports] ports, instance gives [llength $nets]"
    }
    foreach port $ports net $nets {
        set map($port) $net
    }
    set devices {}
    foreach words [dict get $circuits $name lines] {
        if {[string index [lindex $words 0] 0] ne "x"} {
            continue
        }
        set instance [expr {$path eq "" ? [lindex $words 0] : "$path.[lindex $words 0]"}]
        set tokens {}
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word] || $word eq "params:"} {
                break
            }
            lappend tokens $word
        }
        set model [lindex $tokens end]
        set nodes {}
        foreach node [lrange $tokens 0 end-1] {
            if {[info exists map($node)]} {
                lappend nodes $map($node)
            } elseif {$node eq "0" || $node eq "gnd"} {
                lappend nodes 0
            } elseif {$path eq ""} {
                lappend nodes $node
            } else {
                lappend nodes "$path.$node"
            }
        }
        set class [device_class $model]
        if {$class eq {} && [string match sky130_fd_pr__* $model]} {
            continue
        }
        if {$class eq "well"} {
            if {[llength $nodes] != 2} {
                error "$instance: $model needs 2 nodes, has [llength $nodes]"
            }
            lappend devices [list $instance $class {*}$nodes]
        } elseif {$class ne {}} {
            if {[llength $nodes] != 4} {
                error "$instance: $model needs 4 nodes, has [llength $nodes]"
            }
            lappend devices [list $instance $class {*}$nodes]
        } else {
            lappend devices {*}[flatten $circuits $model $instance $nodes]
        }
    }
    return $devices
}

proc voltage {node} {
    return [expr {$node eq "0" ? "0" : "v($node)"}]
}

if {[llength $argv] < 4} {
    fail "usage: stress_probes.tcl OUT TOP PATH FILE...
  writes to OUT the .save lines and the control section that print peak_v (5 V
  devices), peak_thin_v (1.8 V devices) and the least and largest reverse bias
  of the p-well junctions, for subcircuit TOP of the FILEs, instantiated in the
  bench as PATH, or for the bench's own top level when TOP is -. The bench must
  name each of TOP's port nets as the port, ground included."
}
lassign $argv out top path
set files [lrange $argv 3 end]

if {[catch {
    set circuits [read_subcircuits $files]
    if {![dict exists $circuits $top]} {
        error "no subcircuit $top in [join $files {, }]"
    }
    set nets {}
    foreach port [dict get $circuits $top ports] {
        lappend nets $port
    }
    set devices [flatten $circuits $top $path $nets]
} message]} {
    fail $message
}

set transistors [llength [lsearch -all -not -index 1 $devices well]]
set wells [expr {[llength $devices] - $transistors}]
if {$transistors == 0} {
    fail "$top holds no transistor"
}

# Every terminal node once
set nodes {}
foreach device $devices {
    foreach node [lrange $device 2 end] {
        if {$node ne "0"} {
            lappend nodes $node
        }
    }
}
set nodes [lsort -unique $nodes]

set output [open $out w]
puts $output "* Stress probes, written by scripts/stress_probes.tcl for $top as '$path'"
foreach node $nodes {
    puts $output ".save v($node)"
}
puts $output ".control"
puts $output "let peak_v = 0"
puts $output "let peak_thin_v = 0"
puts $output "set peak_where = none"
puts $output "set peak_thin_where = none"
if {$wells} {
    puts $output "let well_reverse_min = 1e3"
    puts $output "let well_reverse_max = -1e3"
    puts $output "set well_min_where = none"
}
foreach device $devices {
    lassign $device instance class first_node second_node
    if {$class eq "well"} {
        # Anode is the p-well, cathode the deep n-well
        set reverse "[voltage $second_node] - [voltage $first_node]"
        puts $output "let reverse = vecmin($reverse)"
        puts $output "if reverse < well_reverse_min"
        puts $output "  let well_reverse_min = reverse"
        puts $output "  set well_min_where = \"$instance\""
        puts $output "end"
        puts $output "let reverse = vecmax($reverse)"
        puts $output "if reverse > well_reverse_max"
        puts $output "  let well_reverse_max = reverse"
        puts $output "end"
        continue
    }
    lassign $device instance class drain gate source body
    set figure [expr {$class eq "thick" ? "peak_v" : "peak_thin_v"}]
    set where [expr {$class eq "thick" ? "peak_where" : "peak_thin_where"}]
    foreach {first second label} [list $drain $gate d-g $drain $source d-s $drain $body d-b \
            $gate $source g-s $gate $body g-b $source $body s-b] {
        if {$first eq $second} {
            continue
        }
        puts $output "let stress = vecmax(abs([voltage $first] - [voltage $second]))"
        puts $output "if stress > $figure"
        puts $output "  let $figure = stress"
        puts $output "  set $where = \"$instance $label\""
        puts $output "end"
    }
}
puts $output "echo \"peak_v = \$&peak_v\""
puts $output "echo \"peak_thin_v = \$&peak_thin_v\""
puts $output "echo \"stress: largest on a 5 V device at \$peak_where\""
puts $output "echo \"stress: largest on a 1.8 V device at \$peak_thin_where\""
if {$wells} {
    puts $output "echo \"well_reverse_min = \$&well_reverse_min\""
    puts $output "echo \"well_reverse_max = \$&well_reverse_max\""
    puts $output "echo \"stress: least reverse bias on a p-well at \$well_min_where\""
}
puts $output ".endc"
close $output
puts "stress_probes: $transistors transistors, $wells well junctions, [llength $nodes] nodes, written to $out"
