# Sink mirror layout

set output build/layout/sink_mirror.gds

# Report a failure and leave Magic with a non-zero status
proc fail {message} {
    puts stderr "sink_mirror.tcl: $message"
    exit 1
}

# Snap a length in um to the 5 nm grid
proc on_grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

# Paint one layer over a rectangle given in um
proc draw {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc draw_around {layer x y half_x half_y} {
    draw $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Horizontal and vertical wires
proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    draw $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    draw $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Via from m1 to m2; each metal overlaps the cut further along the wire it
# belongs to (v for a vertical wire, h for a horizontal one)
proc via_m1 {x y {lower v} {upper h}} {
    draw_around via1 $x $y 0.15 0.15
    if {$lower eq "v"} {
        draw_around m1 $x $y 0.15 0.21
    } else {
        draw_around m1 $x $y 0.21 0.15
    }
    if {$upper eq "v"} {
        draw_around m2 $x $y 0.15 0.21
    } else {
        draw_around m2 $x $y 0.21 0.15
    }
}

# Via from m2 to m3, on a landing big enough for both
proc via_m2 {x y} {
    draw_around m2 $x $y 0.25 0.25
    draw_around via2 $x $y 0.2 0.2
    draw_around m3 $x $y 0.25 0.25
}

# Record the height that a bus must reach
proc bus_reach {net y} {
    global reach
    if {![info exists reach($net)]} {
        set reach($net) [list $y $y]
    }
    lassign $reach($net) low high
    set reach($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

# Join a horizontal m2 wire to its m3 bus
proc to_bus {net y} {
    global bus_x
    via_m2 [dict get $bus_x $net] $y
    bus_reach $net $y
}

# Label a port on a metal layer at a point
proc pin_label {name layer x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
}

# Generate one device of the kit and keep it under a name of this block
proc make_device {name w l} {
    set before [cellname list allcells]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 generated w $w l $l nf 1 guard 0
    set made {}
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0} {
            lappend made $cell
        }
    }
    if {[llength $made] != 1} {
        fail "the generator made [llength $made] cells for $name"
    }
    # Check the outline that the strip and pad offsets below assume
    select cell generated
    lassign [select bbox] x1 y1 x2 y2
    set scale [cif scale out]
    set width [expr {($x2 - $x1) * $scale}]
    set height [expr {($y2 - $y1) * $scale}]
    if {abs($width - $l - 0.58) > 0.01 || abs($height - $w - 0.88) > 0.01} {
        fail "$name came out [format %.3f $width] x [format %.3f $height] um, not as this script assumes"
    }
    delete
    select clear
    cellname rename [lindex $made 0] $name
}

# Place a generated device with its centre at a point
proc put_device {cell name x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell child 0 0
    identify $name
}

# Geometry of a generated nf=1 device about its centre: diffusion contact
# strips (drain left, source right) and the m1 gate pads above and below
proc strip_x {l side} {
    return [expr {$side * ($l / 2.0 + 0.145)}]
}

proc pad_low {w} {
    return [expr {$w / 2.0 + 0.16}]
}

proc pad_high {w} {
    return [expr {$w / 2.0 + 0.39}]
}

proc pad_half {l} {
    return [expr {$l / 2.0 - 0.02}]
}

# Draw a substrate tap strip with contacts along it
proc tap_strip {x1 y1 x2 y2} {
    draw mvpsd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        draw mvpsc [expr {$x1 + 0.2}] [expr {$y1 + 0.04}] [expr {$x2 - 0.2}] [expr {$y2 - 0.04}]
    } else {
        draw mvpsc [expr {$x1 + 0.04}] [expr {$y1 + 0.2}] [expr {$x2 - 0.04}] [expr {$y2 - 0.2}]
    }
    draw li $x1 $y1 $x2 $y2
}

# Tie every terminal of a dummy together in m1
proc dummy_ties {x y w l} {
    set edge [expr {$l / 2.0 + 0.375}]
    draw m1 [expr {$x - $edge}] [expr {$y + $w / 2.0 - 0.5}] [expr {$x + $edge}] [expr {$y + [pad_high $w]}]
    draw m1 [expr {$x - $edge}] [expr {$y - [pad_high $w]}] [expr {$x + $edge}] [expr {$y - $w / 2.0 + 0.5}]
}

# Gate via on a top pad, set high to keep clear of the contact strips below;
# returns the height of the via's centre
proc gate_via {x y w} {
    set centre [expr {$y + [pad_low $w] + 0.15}]
    via_m1 $x $centre h h
    return $centre
}

# Gate via with a further via up to m3
proc gate_stack {x y w} {
    set centre [gate_via $x $y $w]
    via_m2 $x $centre
    return $centre
}

if {[catch {

    puts "sink_mirror.tcl: drawing the sink mirror"
    load sink_mirror -force
    snap internal

    # Generate the devices: mirror unit, cascode, trim switches
    set unit_w 9
    set unit_l 4.5
    set cascode_w 9
    set cascode_l 1.5
    set switch_w 1.5
    set switch_l 0.5
    set pulldown_w 1.5
    set pulldown_l 2.5
    make_device sink_mirror_unit $unit_w $unit_l
    make_device sink_mirror_cascode $cascode_w $cascode_l
    make_device sink_mirror_switch $switch_w $switch_l
    make_device sink_mirror_pulldown $pulldown_w $pulldown_l
    puts "sink_mirror.tcl: devices generated"

    # Pitches keep neighbouring thick-oxide markers at least 0.7 um apart and
    # leave room for a tap strip between columns
    set pitch_x 6.4
    set pitch_y 10.1
    set cascode_pitch 3.15
    set track_width 0.4
    set bus_width 0.6
    set bus_pitch 1.2

    # Mirror rows carry one m2 track for each drain and source net
    set tracks {vss -4.0 tailm -3.2 tailb -2.4 tailt5 -1.6 tailt4 -0.8 tailt3 0.0
                tailt2 0.8 tailt1 1.6 tailt0 2.4 tailth 3.2}

    # Size the array, with its origin at the centre of the lower-left dummy
    set rows 11
    set columns 15
    set origin_x 20.0
    set origin_y 6.0

    # Set the m3 buses to the left of the array, innermost first
    set buses {tailth tailt0 tailt1 tailt2 tailt3 tailt4 tailt5 tailb tailm nm vbcn vss}
    set bus_x {}
    set innermost [expr {$origin_x - $unit_l / 2.0 - 0.475 - 1.5}]
    for {set index 0} {$index < [llength $buses]} {incr index} {
        dict set bus_x [lindex $buses $index] [expr {$innermost - $index * $bus_pitch}]
    }

    # Assign the units in common centroid
    # Spare places at row ends become dummies, the one-unit branch takes the
    # centre, the stacks take the rows beside it, and every other unit has its
    # twin at the point opposite the centre.
    puts "sink_mirror.tcl: assigning $rows x $columns places"
    set centre_row [expr {$rows / 2}]
    set centre_column [expr {$columns / 2}]
    foreach spare {{0 0} {10 14} {1 0} {9 14} {2 0} {8 14}} {
        set role($spare) spare
    }
    set role($centre_row\ $centre_column) {unit tailt2}
    set role($centre_row\ [expr {$centre_column - 1}]) {unit tailm}
    set role($centre_row\ [expr {$centre_column + 1}]) {unit tailb}
    foreach {row first length tail} {
        4 0 8 tailth   4 8 4 tailt0   4 12 2 tailt1
        6 1 2 tailb    6 3 4 tailb    6 7 8 tailb
    } {
        for {set position 0} {$position < $length} {incr position} {
            set role($row\ [expr {$first + $position}]) [list stack $tail $position $length]
        }
    }
    set pairs {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {[info exists role($row\ $column)]} {
                continue
            }
            set twin "[expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]"
            if {[info exists role($twin)]} {
                fail "place $row $column has no free twin"
            }
            if {$row < [lindex $twin 0] || ($row == [lindex $twin 0] && $column < [lindex $twin 1])} {
                set dy [expr {($row - $centre_row) * $pitch_y}]
                set dx [expr {($column - $centre_column) * $pitch_x}]
                lappend pairs [list [expr {round(1000 * hypot($dx, $dy))}] [expr {atan2($dy, $dx)}] \
                    "$row $column" $twin]
            }
        }
    }

    # Deal the pairs from the centre outwards to the branch furthest behind
    set wanted {tailm 12 tailb 45 tailt5 4 tailt4 2 tailt3 1}
    foreach {tail count} $wanted {
        set dealt($tail) 0
    }
    foreach pair [lsort -integer -index 0 [lsort -real -index 1 $pairs]] {
        set best {}
        foreach {tail count} $wanted {
            if {$dealt($tail) >= $count} {
                continue
            }
            set share [expr {double($dealt($tail)) / $count}]
            if {$best eq {} || $share < $best_share || ($share == $best_share && $count < $best_count)} {
                set best $tail
                set best_share $share
                set best_count $count
            }
        }
        if {$best eq {}} {
            fail "more free places than units"
        }
        incr dealt($best)
        set role([lindex $pair 2]) [list unit $best]
        set role([lindex $pair 3]) [list unit $best]
    }
    foreach {tail count} $wanted {
        if {$dealt($tail) != $count} {
            fail "$tail got $dealt($tail) pairs of $count"
        }
    }

    # Place the mirror array inside its ring of dummies
    puts "sink_mirror.tcl: placing the mirror array"
    set strip_left [strip_x $unit_l -1]
    set strip_right [strip_x $unit_l 1]
    set array_right [expr {$origin_x + ($columns + 1) * $pitch_x + $strip_right + 0.25}]
    set units 0
    set dummies 0
    for {set grid_row 0} {$grid_row < $rows + 2} {incr grid_row} {
        set y [expr {$origin_y + $grid_row * $pitch_y}]
        set row [expr {$grid_row - 1}]
        set first_gate {}
        set last_gate {}
        for {set grid_column 0} {$grid_column < $columns + 2} {incr grid_column} {
            set x [expr {$origin_x + $grid_column * $pitch_x}]
            set column [expr {$grid_column - 1}]
            put_device sink_mirror_unit mirror_${grid_row}_$grid_column $x $y
            set what spare
            if {[info exists role($row\ $column)]} {
                set what $role($row\ $column)
            }
            set kind [lindex $what 0]
            if {$kind eq "spare"} {
                dummy_ties $x $y $unit_w $unit_l
                via_m1 [expr {$x + $strip_right}] [expr {$y + [dict get $tracks vss]}]
                incr dummies
                continue
            }
            incr units
            set tail [lindex $what 1]
            if {$first_gate eq {}} {
                set first_gate $x
            }
            set last_gate $x
            if {$kind eq "unit"} {
                via_m1 [expr {$x + $strip_left}] [expr {$y + [dict get $tracks $tail]}]
                via_m1 [expr {$x + $strip_right}] [expr {$y + [dict get $tracks vss]}]
                continue
            }

            # Chain a stack from its tail on the left down to vss on the right
            lassign [lrange $what 2 3] position length
            if {$position == 0} {
                via_m1 [expr {$x + $strip_left}] [expr {$y + [dict get $tracks $tail]}]
            }
            if {$position == $length - 1} {
                via_m1 [expr {$x + $strip_right}] [expr {$y + [dict get $tracks vss]}]
            } else {
                draw m1 [expr {$x + $strip_right - 0.115}] [expr {$y - 0.3}] \
                    [expr {$x + $pitch_x + $strip_left + 0.115}] [expr {$y + 0.3}]
            }
        }

        # Join the gates of a row and take them to the nm bus
        if {$first_gate ne {}} {
            set half [pad_half $unit_l]
            draw m1 [expr {$first_gate - $half}] [expr {$y + [pad_low $unit_w]}] \
                [expr {$last_gate + $half}] [expr {$y + [pad_high $unit_w]}]
            set gate_y [gate_via $first_gate $y $unit_w]
            hwire m2 $gate_y [dict get $bus_x nm] $first_gate 0.3
            to_bus nm $gate_y
        }

        # Run the row's tracks to their buses
        set row_tracks $tracks
        if {$first_gate eq {}} {
            set row_tracks [list vss [dict get $tracks vss]]
        }
        foreach {net offset} $row_tracks {
            set track_y [expr {$y + $offset}]
            hwire m2 $track_y [dict get $bus_x $net] $array_right $track_width
            to_bus $net $track_y
        }
    }
    puts "sink_mirror.tcl: $units mirror units and $dummies dummies placed"

    # Place the two cascode rows above the array
    # Row a holds base cascodes and row b the rest, where the gates of each
    # trim bit's cascodes form a segment of their own.
    puts "sink_mirror.tcl: placing the cascodes"
    set cascode_tracks {x -4.0 nm -3.2 tailb -2.4 tailm -1.6 tailt5 -0.8 tailt4 0.0
                        tailt3 0.8 tailt2 1.6 tailt1 2.4 tailt0 3.2 tailth 4.0}
    set row_a {}
    for {set column 0} {$column < 35} {incr column} {
        lappend row_a {x tailb vbcn}
    }
    set row_b {}
    foreach {count drain tail gate} {
        11 x tailb vbcn   13 nm tailm vbcn   4 x tailt5 gt5   2 x tailt4 gt4
        1 x tailt3 gt3    1 x tailt2 gt2     1 x tailt1 gt1   1 x tailt0 gt0
        1 x tailth gth
    } {
        for {set k 0} {$k < $count} {incr k} {
            lappend row_b [list $drain $tail $gate]
        }
    }
    set cascode_left [strip_x $cascode_l -1]
    set cascode_right [strip_x $cascode_l 1]
    set cascode_half [pad_half $cascode_l]
    set row_a_y [expr {$origin_y + ($rows + 2) * $pitch_y}]
    set row_b_y [expr {$row_a_y + $pitch_y + 1.6}]
    set cascode_end [expr {$origin_x + 34 * $cascode_pitch + $cascode_right + 0.25}]
    set x_bus [expr {$cascode_end + 1.5}]
    set segment_x {}
    set cascodes 0
    foreach {name y members} [list a $row_a_y $row_a b $row_b_y $row_b] {
        set nets {}
        set previous {}
        set segment_start {}
        for {set column 0} {$column < [llength $members]} {incr column} {
            lassign [lindex $members $column] drain tail gate
            set x [expr {$origin_x + $column * $cascode_pitch}]
            put_device sink_mirror_cascode cascode_${name}_$column $x $y
            incr cascodes
            via_m1 [expr {$x + $cascode_left}] [expr {$y + [dict get $cascode_tracks $drain]}]
            via_m1 [expr {$x + $cascode_right}] [expr {$y + [dict get $cascode_tracks $tail]}]
            foreach net [list $drain $tail] {
                if {[lsearch -exact $nets $net] < 0} {
                    lappend nets $net
                }
            }

            # Start a gate segment where the gate net changes
            if {$gate ne $previous} {
                set segment_start $x
                set previous $gate
                if {$gate eq "vbcn"} {
                    set gate_y [gate_via $x $y $cascode_w]
                    hwire m2 $gate_y [dict get $bus_x vbcn] $x 0.3
                    to_bus vbcn $gate_y
                } else {
                    gate_stack $x $y $cascode_w
                    dict set segment_x $gate $x
                }
            }
            draw m1 [expr {$segment_start - $cascode_half}] [expr {$y + [pad_low $cascode_w]}] \
                [expr {$x + $cascode_half}] [expr {$y + [pad_high $cascode_w]}]
        }

        # Run the row's tracks: x to the right, the rest to the left
        foreach net $nets {
            set track_y [expr {$y + [dict get $cascode_tracks $net]}]
            if {$net eq "x"} {
                hwire m2 $track_y [expr {$origin_x - 1.0}] $x_bus $track_width
                via_m2 $x_bus $track_y
            } else {
                hwire m2 $track_y [dict get $bus_x $net] $cascode_end $track_width
                to_bus $net $track_y
            }
        }
    }
    puts "sink_mirror.tcl: $cascodes cascodes placed"

    # Place the trim switches and the hold pair in one row above a channel
    # Each pair has its first device's source bridged to the second's drain:
    # the hold node, or the cascode gate of a trim bit.
    puts "sink_mirror.tcl: placing the trim switches"
    set bits {gt5 gt4 gt3 gt2 gt1 gt0 gth}
    set channel_y [expr {$row_b_y + $cascode_w / 2.0 + 1.5}]
    set switch_y [expr {$channel_y + [llength $bits] * 0.8 + 1.8}]
    set port_y [expr {$switch_y + 3.5}]
    set switch_half [pad_half $switch_l]
    set pair_x $origin_x
    set switch_pairs {
        hold  nm enb
        gt5 t5 t5b  gt4 t4 t4b  gt3 t3 t3b  gt2 t2 t2b
        gt1 t1 t1b  gt0 t0 t0b  gth th thb
    }
    set last_x $pair_x
    foreach {node first_gate second_gate} $switch_pairs {
        set first_x $pair_x
        set second_x [expr {$pair_x + 3.2}]
        put_device sink_mirror_switch ${node}_first $first_x $switch_y
        if {$node eq "hold"} {
            put_device sink_mirror_switch ${node}_second $second_x $switch_y
            set second_l $switch_l
        } else {
            put_device sink_mirror_pulldown ${node}_second $second_x $switch_y
            set second_l $pulldown_l
        }
        set bridge_left [expr {$first_x + [strip_x $switch_l 1] - 0.115}]
        set bridge_right [expr {$second_x + [strip_x $second_l -1] + 0.115}]
        draw m1 $bridge_left [expr {$switch_y - 0.3}] $bridge_right [expr {$switch_y + 0.3}]

        # Tie the second device's source to vss
        via_m1 [expr {$second_x + [strip_x $second_l 1]}] [expr {$switch_y + 0.55}]
        set second_gate_y [gate_via $second_x $switch_y $switch_w]
        vwire m2 $second_x $second_gate_y $port_y 0.3
        pin_label $second_gate m2 $second_x [expr {$port_y - 0.2}]

        if {$node eq "hold"} {
            # Join the hold diode's gate to its drain and take both to nm
            set drain_x [expr {$first_x + [strip_x $switch_l -1]}]
            draw m1 [expr {$drain_x - 0.115}] [expr {$switch_y + 0.6}] \
                [expr {$drain_x + 0.115}] [expr {$switch_y + [pad_high $switch_w]}]
            draw m1 [expr {$drain_x - 0.115}] [expr {$switch_y + [pad_low $switch_w]}] \
                [expr {$first_x + $switch_half}] [expr {$switch_y + [pad_high $switch_w]}]
            set diode_y [gate_via $first_x $switch_y $switch_w]
            set nm_y [expr {$switch_y + 2.0}]
            vwire m2 $first_x $diode_y $nm_y 0.3
            hwire m2 $nm_y [dict get $bus_x nm] $first_x 0.3
            to_bus nm $nm_y
        } else {
            # Feed the pass switch from vbcn and take its gate to a port
            via_m1 [expr {$first_x + [strip_x $switch_l -1]}] [expr {$switch_y - 0.55}]
            set first_gate_y [gate_via $first_x $switch_y $switch_w]
            vwire m2 $first_x $first_gate_y $port_y 0.3
            pin_label $first_gate m2 $first_x [expr {$port_y - 0.2}]

            # Take the cascode gate down through the channel to its segment
            set land_x [expr {($bridge_left + $bridge_right) / 2.0}]
            set line_y [expr {$channel_y + [lsearch -exact $bits $node] * 0.8}]
            via_m1 $land_x $switch_y h h
            via_m2 $land_x $switch_y
            vwire m3 $land_x $switch_y $line_y 0.4
            via_m2 $land_x $line_y
            set target_x [dict get $segment_x $node]
            hwire m2 $line_y $land_x $target_x $track_width
            via_m2 $target_x $line_y
            vwire m3 $target_x $line_y [expr {$row_b_y + [pad_low $cascode_w] + 0.15}] 0.4
        }
        set last_x $second_x
        set pair_x [expr {$pair_x + 6.4}]
    }

    # Run the switch row's vbcn and vss tracks to their buses
    set row_end [expr {$last_x + 2.0}]
    hwire m2 [expr {$switch_y - 0.55}] [dict get $bus_x vbcn] $row_end 0.3
    to_bus vbcn [expr {$switch_y - 0.55}]
    hwire m2 [expr {$switch_y + 0.55}] [dict get $bus_x vss] $row_end 0.3
    to_bus vss [expr {$switch_y + 0.55}]

    # Ring the block with a substrate tap tied to vss
    puts "sink_mirror.tcl: drawing buses, guard ring and ports"
    set ring_left [expr {[dict get $bus_x vss] - 2.5}]
    set ring_right [expr {$x_bus + 2.5}]
    set ring_bottom [expr {$origin_y - $unit_w / 2.0 - 3.0}]
    set ring_top [expr {$port_y + 1.5}]
    foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.6}] \
        $ring_left [expr {$ring_top - 0.6}] $ring_right $ring_top \
        $ring_left $ring_bottom [expr {$ring_left + 0.6}] $ring_top \
        [expr {$ring_right - 0.6}] $ring_bottom $ring_right $ring_top] {
        tap_strip $x1 $y1 $x2 $y2
        draw mcon [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
        draw m1 $x1 $y1 $x2 $y2
    }
    set vss_x [dict get $bus_x vss]
    foreach y [list [expr {$ring_bottom + 0.3}] [expr {$ring_top - 0.3}]] {
        via_m1 $vss_x $y h h
        via_m2 $vss_x $y
        bus_reach vss $y
    }

    # Tap the substrate within 15 um of every diffusion
    # Strips run between columns of the array and between the cascode rows,
    # and join the ring through their own diffusion and local interconnect.
    set array_top [expr {$origin_y + ($rows + 1) * $pitch_y + $unit_w / 2.0}]
    set gap [expr {$pitch_x / 2.0}]
    foreach after {-1 2 5 8 11 14 16} {
        set x [expr {$origin_x + $after * $pitch_x + $gap}]
        set top $array_top
        if {$after == -1} {
            set top $ring_top
        }
        tap_strip [expr {$x - 0.21}] $ring_bottom [expr {$x + 0.21}] $top
    }
    set y [expr {($row_a_y + $row_b_y) / 2.0}]
    tap_strip $ring_left [expr {$y - 0.21}] $ring_right [expr {$y + 0.21}]

    # Draw the buses over the heights that they serve
    foreach net $buses {
        lassign $reach($net) low high
        vwire m3 [dict get $bus_x $net] [expr {$low - 0.25}] [expr {$high + 0.25}] $bus_width
    }
    vwire m3 $x_bus [expr {$row_a_y - 4.25}] [expr {$row_b_y - 3.75}] $bus_width

    # Label the ports in the top cell
    set label_y [expr {$row_a_y + $pitch_y / 2.0}]
    foreach net {nm vbcn vss} {
        pin_label $net m3 [dict get $bus_x $net] $label_y
    }
    pin_label x m3 $x_bus [expr {$row_a_y + 1.0}]

    # Label vr1 on a piece of its own, since no device of the block uses it
    draw m2 [expr {$row_end + 2.0}] [expr {$port_y - 1.0}] [expr {$row_end + 3.0}] $port_y
    pin_label vr1 m2 [expr {$row_end + 2.5}] [expr {$port_y - 0.5}]

    # Flatten before writing
    # Magic derives the thick-oxide layer cell by cell, so siblings closer than
    # its spacing rule keep separate HVI shapes. A flat copy merges them.
    cellname rename sink_mirror sink_mirror_placed
    flatten sink_mirror
    load sink_mirror

    # Check the rules in Magic, then write the GDS
    puts "sink_mirror.tcl: checking design rules"
    select top cell
    drc check
    drc catchup
    puts "sink_mirror.tcl: Magic design rule errors: [drc listall count total]"
    set scale [cif scale out]
    puts [format "sink_mirror.tcl: %.2f x %.2f um" [expr {[box width] * $scale}] [expr {[box height] * $scale}]]
    file mkdir [file dirname $output]
    file delete $output
    gds write $output
    if {![file exists $output] || [file size $output] == 0} {
        fail "no GDS was written to $output"
    }
    if {[feedback count] > 0} {
        fail "[feedback count] problems while writing $output"
    }
    puts "sink_mirror.tcl: wrote $output"

} message]} {
    fail $message
}
quit -noprompt
