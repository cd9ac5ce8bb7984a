#!/usr/bin/env tclsh
# Stress probes for every kit device of a circuit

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
                    if {[info exists ports_of($current)]} {
                        error "$path: subcircuit $current is defined twice"
                    }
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

# Kit device classes, with the number of terminals that are probed; a kit
# device that is not listed here stops the script
proc device_class {model} {
    switch -regexp -- $model {
        {^sky130_fd_pr__[np]fet_g5v0d10v5$}                 {return {thick 4}}
        {^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$}          {return {thin 4}}
        {^sky130_fd_pr__cap_mim_m3_[12]$}                   {return {mim 2}}
        {^sky130_fd_pr__res_xhigh_po(_[0-9p]+)?$}          {return {resistor 2}}
        {^sky130_fd_pr__res_high_po(_[0-9p]+)?$}           {return {resistor 2}}
        {^sky130_fd_pr__res_generic_(po|l1|m[1-5])$}       {return {resistor 2}}
        {^sky130_fd_pr__model__parasitic__diode_pw2dn$}     {return {pwell 2}}
        {^sky130_fd_pr__model__parasitic__diode_ps2dn$}     {return {nwell 2}}
    }
    return {}
}

# Walk the hierarchy and collect {path class node...} for every kit device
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
        set kind [string index [lindex $words 0] 0]
        set instance [expr {$path eq "" ? [lindex $words 0] : "$path.[lindex $words 0]"}]
        set tokens {}
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word] || $word eq "params:"} {
                break
            }
            lappend tokens $word
        }

        # find the model: last token of a subcircuit call, any kit name elsewhere
        if {$kind eq "x"} {
            set model [lindex $tokens end]
            set terminals [lrange $tokens 0 end-1]
        } else {
            set at [lsearch -glob $tokens sky130_fd_pr__*]
            if {$at < 0} {
                continue
            }
            set model [lindex $tokens $at]
            set terminals [lrange $tokens 0 [expr {$at - 1}]]
        }

        set nodes {}
        foreach node $terminals {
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
        if {$class ne {}} {
            lassign $class class count
            if {[llength $nodes] < $count} {
                error "$instance: $model needs $count nodes, has [llength $nodes]"
            }
            lappend devices [list $instance $class {*}[lrange $nodes 0 [expr {$count - 1}]]]
        } elseif {[string match sky130_fd_pr__* $model]} {
            error "$instance: no stress rule for the kit device $model"
        } else {
            lappend devices {*}[flatten $circuits $model $instance $nodes]
        }
    }
    return $devices
}

proc voltage {node} {
    return [expr {$node eq "0" ? "0" : "v($node)"}]
}

# Control lines that raise a figure to the largest of an expression
proc track {output figure where expression label} {
    puts $output "let stress = vecmax($expression)"
    puts $output "if stress > $figure"
    puts $output "  let $figure = stress"
    puts $output "  set $where = \"$label\""
    puts $output "end"
}

# An optional -logic PARAM names the parameter of the logic supply, against
# which the 1.8 V peak is also given as thin_over_mv
set logic {}
if {[lindex $argv 0] eq "-logic"} {
    set logic [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 4} {
    fail "usage: stress_probes.tcl \[-logic PARAM\] OUT TOP PATH FILE...
  writes to OUT the .save lines and the control section that print peak_v (5 V
  transistors, MIM capacitors plate to plate, resistors end to end),
  peak_thin_v (1.8 V transistors), and the largest forward and reverse bias
  of the p-well junctions (well_forward_v, pwell_reverse_max) and of the n-well
  junctions to the substrate (nwell_forward_v, nwell_reverse_max), for subcircuit TOP of the FILEs, instantiated
  in the bench as PATH, or for the bench's own top level when TOP is -. The
  bench must name each of TOP's port nets as the port, ground included. Give
  each drawn block as the extracted netlist that the bench simulates, so that
  every drawn device and every node between them is probed."
}
lassign $argv out top path
set files [lrange $argv 3 end]

if {[catch {
    set circuits [read_subcircuits $files]
    if {![dict exists $circuits $top]} {
        error "no subcircuit $top in [join $files {, }]"
    }
    set devices [flatten $circuits $top $path [dict get $circuits $top ports]]
} message]} {
    fail $message
}

# count the devices of each class
set classes {thick thin mim resistor pwell nwell}
foreach class $classes {
    set count($class) [llength [lsearch -all -index 1 $devices $class]]
}
if {$count(thick) + $count(thin) == 0} {
    fail "$top holds no transistor"
}

# every terminal node once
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
if {$logic ne {}} {
    puts $output ".csparam probe_logic_supply=\{$logic\}"
}
puts $output ".control"
puts $output "let peak_v = 0"
puts $output "let peak_thin_v = 0"
puts $output "let well_forward_v = 0"
puts $output "let nwell_forward_v = 0"
puts $output "let pwell_reverse_max = -1e3"
puts $output "let nwell_reverse_max = -1e3"
foreach where {peak_where peak_thin_where pwell_forward_where nwell_forward_where pwell_where nwell_where} {
    puts $output "set $where = none"
}

foreach device $devices {
    set terminals [lmap node [lrange $device 2 end] {voltage $node}]
    lassign $device instance class
    switch -- $class {
        thick - thin {
            set figure [expr {$class eq "thick" ? "peak_v" : "peak_thin_v"}]
            set where [expr {$class eq "thick" ? "peak_where" : "peak_thin_where"}]
            lassign $terminals drain gate source body
            foreach {first second label} [list $drain $gate d-g $drain $source d-s $drain $body d-b \
                    $gate $source g-s $gate $body g-b $source $body s-b] {
                if {$first ne $second} {
                    track $output $figure $where "abs($first - $second)" "$instance $label"
                }
            }
        }
        mim - resistor {
            lassign $terminals first second
            if {$first ne $second} {
                set label [expr {$class eq "mim" ? "plates" : "ends"}]
                track $output peak_v peak_where "abs($first - $second)" "$instance $label"
            }
        }
        pwell - nwell {
            # anode first: the p-well, or the substrate of an n-well
            lassign $terminals anode cathode
            set forward [expr {$class eq "pwell" ? "well_forward_v" : "nwell_forward_v"}]
            track $output $forward ${class}_forward_where "$anode - $cathode" $instance
            track $output ${class}_reverse_max ${class}_where "$cathode - $anode" $instance
        }
    }
}

puts $output "echo \"stress: probed $count(thick) 5 V transistors, $count(thin) 1.8 V transistors,\
    $count(mim) MIM capacitors, $count(resistor) resistors, $count(pwell) p-well and $count(nwell)\
    n-well junctions\""
puts $output "echo \"peak_v = \$&peak_v\""
puts $output "echo \"stress: largest on a 5 V device at \$peak_where\""
puts $output "echo \"peak_thin_v = \$&peak_thin_v\""
puts $output "echo \"stress: largest on a 1.8 V device at \$peak_thin_where\""
if {$logic ne {}} {
    puts $output "let thin_over_mv = 0"
    puts $output "if peak_thin_v > probe_logic_supply"
    puts $output "  let thin_over_mv = 1000 * (peak_thin_v - probe_logic_supply)"
    puts $output "end"
    puts $output "echo \"thin_over_mv = \$&thin_over_mv\""
}
if {$count(pwell)} {
    puts $output "echo \"well_forward_v = \$&well_forward_v\""
    puts $output "echo \"stress: largest forward bias on a p-well at \$pwell_forward_where\""
    puts $output "echo \"pwell_reverse_max = \$&pwell_reverse_max\""
    puts $output "echo \"stress: largest reverse bias on a p-well at \$pwell_where\""
}
if {$count(nwell)} {
    puts $output "echo \"nwell_forward_v = \$&nwell_forward_v\""
    puts $output "echo \"stress: largest forward bias on an n-well at \$nwell_forward_where\""
    puts $output "echo \"nwell_reverse_max = \$&nwell_reverse_max\""
    puts $output "echo \"stress: largest reverse bias on an n-well at \$nwell_where\""
}
puts $output ".endc"
close $output
puts "stress_probes: [join [lmap class $classes {set _ "$count($class) $class"}] {, }],\
    [llength $nodes] nodes, written to $out"
