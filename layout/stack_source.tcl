# Source stack layout

source [file join [file dirname [info script]] lib draw.tcl]

set cell stack_source
set gds build/layout/stack_source.gds

# Generate a kit device, keep its cell and measure it in microns
proc generate {model args} {
    global top
    set made [magic::gencell_makecell sky130::$model {*}$args]
    load $made
    units microns
    select top cell
    set outline [select bbox]
    set measured [dict create cell $made box $outline]
    lassign $outline x0 y0 x1 y1
    set x0 [expr {$x0 - 1}]
    set y0 [expr {$y0 - 1}]
    set x1 [expr {$x1 + 1}]
    set y1 [expr {$y1 + 1}]
    foreach {name layers} {
        contacts mvpdiffc  gates polycont  ring mvnsubdiffcont  well nwell
        ends xpolycontact  plate mimcap  bottom_contact via3
    } {
        dict set measured $name [find $layers $x0 $y0 $x1 $y1]
    }
    units internal
    load $top
    box values 0 0 0 0
    return $measured
}

# Place a generated cell with its origin at (x, y)
proc place {device instance x y} {
    lassign [dict get $device box] x0 y0 x1 y1
    box values [u $x] [u $y] [u $x] [u $y]
    getcell [dict get $device cell] child 0 0
    identify $instance
    if {[instance list exists $instance] eq ""} {
        error "instance $instance was not placed"
    }
    select cell $instance
    lassign [select bbox] a b c d
    select clear
    set scale [cif scale out]
    if {abs($a * $scale - $x - $x0) > 0.006 || abs($b * $scale - $y - $y0) > 0.006} {
        error "instance $instance landed at [expr {$a * $scale}] [expr {$b * $scale}], not [expr {$x + $x0}] [expr {$y + $y0}]"
    }
}

# Tap ring from the kit's guard ring generator around a rectangle of
# contact centres
proc ring {x0 y0 x1 y1 diff contact substrate} {
    set parameters [dict merge $sky130::ruleset [dict create \
        plus_diff_type $diff plus_contact_type $contact sub_type $substrate \
        full_metal 1 rlcov 100 tbcov 100 grc 1 glc 1 gtc 1 gbc 1 \
        viagb 0 viagt 0 viagr 0 viagl 0]]
    box position [u [expr {($x0 + $x1) / 2.0}]] [u [expr {($y0 + $y1) / 2.0}]]
    box size 0 0
    sky130::guard_ring [expr {$x1 - $x0}] [expr {$y1 - $y0}] $parameters
}

# Draw a port's metal now and keep its label for the flat cell
proc pin {name index layer x0 y0 x1 y1} {
    global pins
    rect $layer $x0 $y0 $x1 $y1
    lappend pins [list $name $index $layer $x0 $y0 $x1 $y1]
}

# Label every kept port in port order
proc label_pins {} {
    global pins
    foreach pin [lsort -integer -index 1 $pins] {
        lassign $pin name index layer x0 y0 x1 y1
        box values [u $x0] [u $y0] [u $x1] [u $y1]
        label $name c $layer
        port make $index
    }
}

# Record a vertical m3 line from a terminal to its channel track
proc drop {net x y} {
    global drops
    lappend drops [list $net $x $y]
}

# Wire a PMOS of two or more fingers: gates joined along the top, sources
# and body on one m2 strap, drains on another
proc wire_pmos {device x y source drain gate} {
    lassign [dict get $device contacts] cx0 cy0 cx1 cy1
    lassign [dict get $device gates] gx0 gy0 gx1 gy1
    lassign [dict get $device ring] rx0 ry0 rx1 ry1
    set fingers [dict get $device fingers]
    set pitch [expr {($cx1 - $cx0 - 0.17) / $fingers}]
    set first [expr {$x + $cx0 + 0.085}]
    set last [expr {$first + $fingers * $pitch}]
    set ring_x [expr {$x + $rx0 + 0.085}]
    set source_y [expr {$y + $cy0 + 0.75 * ($cy1 - $cy0)}]
    set drain_y [expr {$y + $cy0 + 0.25 * ($cy1 - $cy0)}]

    # Join the gate pads into one bar, tall enough for a via
    set bar_y0 [expr {$y + $gy0 - 0.03}]
    set bar_y [expr {$bar_y0 + 0.16}]
    rect m1 [expr {$x + $gx0 - 0.06}] $bar_y0 [expr {$x + $gx1 + 0.06}] [expr {$bar_y0 + 0.32}]
    set gate_x [expr {$x + ($gx0 + $gx1) / 2.0}]
    via $gate_x $bar_y m1 m3
    drop $gate $gate_x $bar_y

    # Strap even strips and the well ring as source, odd strips as drain
    wire m2 0.4 $ring_x $source_y $last $source_y
    wire m2 0.4 [expr {$first + $pitch}] $drain_y $last $drain_y
    via $ring_x $source_y li m2
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set strip_x [expr {$first + $strip * $pitch}]
        if {$strip % 2 == 0} {
            via $strip_x $source_y m1 m2
        } else {
            via $strip_x $drain_y m1 m2
        }
    }
    via $first $source_y m2 m3
    drop $source $first $source_y
    via $last $drain_y m2 m3
    drop $drain $last $drain_y
}

# Wire a one-finger keeper whose gate and well are tied to its source
proc wire_keeper {device x y source drain} {
    lassign [dict get $device contacts] cx0 cy0 cx1 cy1
    lassign [dict get $device gates] gx0 gy0 gx1 gy1
    lassign [dict get $device ring] rx0 ry0 rx1 ry1
    set source_x [expr {$x + $cx0 + 0.085}]
    set drain_x [expr {$x + $cx1 - 0.085}]
    set middle [expr {$y + ($cy0 + $cy1) / 2.0}]
    set ring_x [expr {$x + $rx0 + 0.085}]
    set gate_top [expr {$y + $gy1 + 0.03}]

    # Tie source, gate pad and ring in m1
    rect m1 [expr {$ring_x - 0.16}] [expr {$middle - 0.21}] [expr {$source_x + 0.115}] [expr {$middle + 0.21}]
    rect m1 [expr {$source_x - 0.115}] $middle [expr {$source_x + 0.115}] $gate_top
    rect m1 [expr {$source_x - 0.115}] [expr {$y + $gy0 - 0.03}] [expr {$x + $gx1 + 0.06}] $gate_top
    via $ring_x $middle li m3
    drop $source $ring_x $middle
    via $drain_x $middle m1 m3
    drop $drain $drain_x $middle
}

if {[catch {

    drc off
    set top $cell
    load $top
    box values 0 0 0 0
    set pins {}
    set drops {}

    # Generate the devices
    # Every PMOS sits in a well of its own with the generator's tap ring.
    puts "stack_source: generating devices"
    foreach {name w fingers} {wide25 25 4 wider25 25 12 mid25 25 6 clamp 20 4 keeper 0.42 1} {
        set device [generate sky130_fd_pr__pfet_g5v0d10v5 w $w l 0.5 nf $fingers guard 1 botc 0]
        dict set device fingers $fingers
        foreach part {contacts gates ring well} {
            if {[dict get $device $part] eq {}} {
                error "generated PMOS $name has no $part"
            }
        }
        set devices($name) $device
    }
    # Ten strips of 134.76 um and their nine bends extract as 1349.97 um. A
    # strip length on the 10 nm grid keeps the snake's halves on Magic's grid.
    set snake_strips 10
    set snake [generate sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l 134.76 nx $snake_strips snake 1 guard 0]
    set capacitor_side 9
    set capacitor [generate sky130_fd_pr__cap_mim_m3_1 w $capacitor_side l $capacitor_side nx 1 ny 1]
    foreach {net side} {wej1 11.5 wej2 7.7} {
        set joint_capacitors($net) [generate sky130_fd_pr__cap_mim_m3_1 w $side l $side nx 1 ny 1]
    }
    set trim [generate sky130_fd_pr__cap_mim_m3_1 w 5.2 l 5.2 nx 1 ny 1]

    # Place the PMOS row, wells 3 um apart
    # Wells sit at different potentials up to the full supply, so every gap
    # keeps clear of the 2 um HV n-well spacing.
    set row {
        mp1 wide25 psrc n1 g1
        mp2 wider25 n1 n2 vr2
        keep1 keeper n1 vr2 -
        keep2 keeper n2 g3 -
        mp3 mid25 n2 we g3
        clamphi clamp vr2 g3 vr2
        clamplo clamp g3 vr1 g3
    }
    set cursor 0.0
    set row_top 0.0
    foreach {instance kind source drain gate} $row {
        set device $devices($kind)
        lassign [dict get $device well] wx0 wy0 wx1 wy1
        set x [expr {$cursor - $wx0}]
        set y [expr {-$wy0}]
        place $device $instance $x $y
        if {$gate eq "-"} {
            wire_keeper $device $x $y $source $drain
        } else {
            wire_pmos $device $x $y $source $drain $gate
        }
        set cursor [expr {$x + $wx1 + 3.0}]
        set row_top [expr {max($row_top, $y + $wy1)}]
    }
    set row_right [expr {$cursor - 3.0}]
    puts "stack_source: PMOS row placed, [format %.2f $row_right] um wide"

    # Channel tracks above the row, one per net
    set tracks {psrc g1 n1 vr2 n2 vr1 g3 we vret}
    set track_pitch 1.0
    set channel_y [expr {$row_top + 2.0}]
    foreach net $tracks {
        dict set track_y $net [expr {$channel_y + [lsearch $tracks $net] * $track_pitch}]
    }
    set channel_top [expr {$channel_y + [llength $tracks] * $track_pitch}]

    # Place the divider snakes in one row, xrwe and xrret alternating
    # In the order we, ret, we, ret, we both resistors have their centroid on
    # the middle snake, and the strips keep one pitch across the row.
    set snakes {
        rwe_a we wej1
        rret_a g3 ret_ab
        rwe_b wej1 wej2
        rret_b ret_ab vret
        rwe_c wej2 g3
    }
    lassign [dict get $snake box] rx0 ry0 rx1 ry1
    lassign [dict get $snake ends] ex0 ey0 ex1 ey1
    set strip_pitch [expr {($ex1 - $ex0 - 0.35) / ($snake_strips - 1)}]
    set snake_pitch [expr {$snake_strips * $strip_pitch}]
    set joint_y [dict create g3 [expr {$channel_top + 1.0}] ret_ab [expr {$channel_top + 1.7}] \
        wej1 [expr {$channel_top + 2.4}] wej2 [expr {$channel_top + 2.4}]]
    set end_y [expr {$channel_top + 3.3}]
    set resistor_x [expr {-$rx0}]
    set resistor_y [expr {$end_y + 0.35 - $ey0}]
    set joint_ends [dict create]
    set terminal_ends [dict create]
    set index 0
    foreach {instance first second} $snakes {
        set x [expr {$resistor_x + $index * $snake_pitch}]
        place $snake $instance $x $resistor_y
        foreach net [list $first $second] end_x [list [expr {$x + $ex0 + 0.175}] [expr {$x + $ex1 - 0.175}]] {
            # Contact the end below its poly contact
            rect li [expr {$end_x - 0.175}] [expr {$end_y - 0.2}] [expr {$end_x + 0.175}] [expr {$end_y + 0.45}]
            pad mcon $end_x $end_y 0.085
            rect m1 [expr {$end_x - 0.145}] [expr {$end_y - 0.2}] [expr {$end_x + 0.145}] [expr {$end_y + 0.2}]
            if {[dict exists $joint_y $net]} {
                dict lappend joint_ends $net $end_x
            } else {
                via $end_x $end_y m1 m3
                drop $net $end_x $end_y
                dict set terminal_ends $net $end_x
            }
        }
        incr index
    }
    set resistor_right [expr {$resistor_x + ($index - 1) * $snake_pitch + $rx1}]
    set resistor_top [expr {$resistor_y + $ry1}]

    # Join the snakes in series on m2 below their ends, and take g3 down
    dict for {net xs} $joint_ends {
        set y [dict get $joint_y $net]
        foreach x $xs {
            wire m1 0.23 $x $end_y $x $y
            via $x $y m1 m2
        }
        wire m2 0.4 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    }
    set g3_x [lindex [dict get $joint_ends g3] 0]
    via $g3_x [dict get $joint_y g3] m2 m3
    drop g3 $g3_x [dict get $joint_y g3]
    puts "stack_source: [expr {[llength $snakes] / 3}] resistor snakes placed"

    # Place the joint capacitors of xrwe over the snakes
    # They sit 2 um above the snake ends to keep their WE plates clear of the
    # vret drop.
    set joint_bottom [expr {$end_y + 2.0}]
    set strap_y [expr {$joint_bottom + 1.0}]
    set strap_right 0.0
    foreach {instance net} {jwe1 wej1 jwe2 wej2} {
        set device $joint_capacitors($net)
        lassign [dict get $device box] bx0 by0 bx1 by1
        lassign [dict get $device plate] px0 py0 px1 py1
        set xs [dict get $joint_ends $net]
        set joint_x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set x [expr {$joint_x - ($px0 + $px1) / 2.0}]
        set y [expr {$joint_bottom - $by0}]
        place $device $instance $x $y
        via $joint_x [dict get $joint_y $net] m2 m4
        wire m4 0.6 $joint_x [dict get $joint_y $net] $joint_x $y
        set strap_right [expr {max($strap_right, $x)}]
    }

    # Strap the bottom plates to xrwe's WE end
    set we_end_x [dict get $terminal_ends we]
    wire m3 0.4 $we_end_x $end_y $we_end_x $strap_y
    wire m3 0.6 $we_end_x $strap_y $strap_right $strap_y
    puts "stack_source: 2 joint capacitors placed"

    # Place the divider capacitors in one column of equal units
    # Alternate units from the bottom make a common-centroid pair: six of
    # xhold (g3 over vret) and five of xcouple (we over g3).
    set pattern {hold couple hold couple hold couple hold couple hold couple hold}
    lassign [dict get $capacitor box] cx0 cy0 cx1 cy1
    lassign [dict get $capacitor plate] px0 py0 px1 py1
    lassign [dict get $capacitor bottom_contact] sx0 sy0 sx1 sy1
    set capacitor_pitch [expr {$cy1 - $cy0 + 1.6}]
    set capacitor_x [expr {$resistor_right + 3.0 - $cx0}]
    set capacitor_y0 [expr {$channel_top + 6.0 - $cy0}]
    set plate_x [expr {$capacitor_x + ($px0 + $px1) / 2.0}]
    set we_x [expr {$plate_x - 2.2}]
    set g3_top_x [expr {$plate_x + 2.2}]
    set strip_right [expr {$capacitor_x + $sx1 + 0.08}]
    set g3_bus_x [expr {$capacitor_x + $cx1 + 1.6}]
    set vret_bus_x [expr {$g3_bus_x + 2.0}]
    set capacitor_top 0.0
    for {set index 0} {$index < [llength $pattern]} {incr index} {
        set y [expr {$capacitor_y0 + $index * $capacitor_pitch}]
        place $capacitor unit_$index $capacitor_x $y
        set capacitor_top [expr {$y + $cy1}]
        if {[lindex $pattern $index] eq "couple"} {
            # Top plate to we above, bottom plate to the g3 bus
            via $we_x $y m4 m5
            rect m4 $strip_right [expr {$y - 0.5}] $g3_bus_x [expr {$y + 0.5}]
        } else {
            # Top plate to g3 above, bottom plate to the vret bus
            via $g3_top_x $y m4 m5
            rect m3 [expr {$capacitor_x + $cx1 - 0.1}] [expr {$y - 0.5}] $vret_bus_x [expr {$y + 0.5}]
        }
    }
    set first_y $capacitor_y0
    set last_y [expr {$capacitor_y0 + ([llength $pattern] - 1) * $capacitor_pitch}]
    set join_y [expr {$first_y + $cy0 - 2.0}]

    # Cap the column with xtrim, top plate centred on the g3 line
    lassign [dict get $trim box] tx0 ty0 tx1 ty1
    lassign [dict get $trim plate] px0 py0 px1 py1
    set trim_x [expr {$g3_top_x - ($px0 + $px1) / 2.0}]
    set trim_y [expr {$capacitor_top + 1.6 - $ty0}]
    place $trim trim $trim_x $trim_y
    via $g3_top_x $trim_y m4 m5
    rect m3 [expr {$trim_x + $tx1 - 0.1}] [expr {$trim_y - 0.5}] $vret_bus_x [expr {$trim_y + 0.5}]
    set capacitor_top [expr {$trim_y + $ty1}]

    # Run the top-plate lines in m5 and join g3's to its bottom-plate bus
    wire m5 1.6 $we_x $join_y $we_x $last_y
    wire m5 1.6 $g3_top_x $join_y $g3_top_x $trim_y
    wire m5 1.6 $g3_top_x $join_y $g3_bus_x $join_y
    via $g3_bus_x $join_y m4 m5
    via $we_x $join_y m4 m5
    wire m4 0.6 $g3_bus_x [dict get $track_y g3] $g3_bus_x $last_y
    wire m4 0.6 $we_x [dict get $track_y we] $we_x $join_y
    wire m3 0.6 $vret_bus_x [dict get $track_y vret] $vret_bus_x $trim_y
    puts "stack_source: [llength $pattern] capacitor units and xtrim placed"

    # Run every terminal to its track
    set right_end [dict create]
    foreach item $drops {
        lassign $item net x y
        set target [dict get $track_y $net]
        wire m3 0.4 $x $y $x $target
        via $x $target m2 m3
        dict lappend right_end $net $x
    }
    via $g3_bus_x [dict get $track_y g3] m2 m4
    dict lappend right_end g3 $g3_bus_x
    via $we_x [dict get $track_y we] m2 m4
    dict lappend right_end we $we_x
    via $vret_bus_x [dict get $track_y vret] m2 m3
    dict lappend right_end vret $vret_bus_x
    set port_x -1.5
    foreach net $tracks {
        set y [dict get $track_y $net]
        set x1 [tcl::mathfunc::max {*}[dict get $right_end $net]]
        wire m2 0.4 $port_x $y $x1 $y
    }

    # Ring the block with a substrate tap tied to vss
    set block_right [expr {$vret_bus_x + 0.3}]
    set block_top [expr {max($capacitor_top, $resistor_top)}]
    set ring_x0 [expr {$port_x - 2.0}]
    set ring_y0 -2.0
    set ring_x1 [expr {$block_right + 2.0}]
    set ring_y1 [expr {$block_top + 2.0}]
    ring $ring_x0 $ring_y0 $ring_x1 $ring_y1 mvpsd mvpsc psub
    puts "stack_source: routed"

    # Ports on metal, vh on a piece of its own
    set port_order {psrc we g1 vh vr2 vr1 vret vss n1 n2 g3}
    foreach net $tracks {
        set y [dict get $track_y $net]
        pin $net [expr {[lsearch $port_order $net] + 1}] m2 $port_x [expr {$y - 0.2}] [expr {$port_x + 0.5}] [expr {$y + 0.2}]
    }
    pin vh [expr {[lsearch $port_order vh] + 1}] m2 $port_x [expr {$channel_top - 0.2}] [expr {$port_x + 1.0}] [expr {$channel_top + 0.2}]
    set vss_y [expr {($ring_y0 + $ring_y1) / 2.0}]
    via $ring_x0 $vss_y li m1
    pin vss [expr {[lsearch $port_order vss] + 1}] m1 [expr {$ring_x0 - 0.16}] [expr {$vss_y - 0.16}] [expr {$ring_x0 + 0.16}] [expr {$vss_y + 0.16}]

    # Write a flat copy
    # Magic derives the thick-oxide layer cell by cell, so siblings closer than
    # its spacing rule keep separate HVI shapes. A flat copy merges them.
    cellname rename $top ${top}_placed
    flatten $top
    load $top
    label_pins
    puts "stack_source: [port last] ports labelled"

    # Write the GDS before the full DRC
    # After a drc(full) check Magic writes no URPM, so the extra-high poly
    # resistors would read back as generic poly.
    file mkdir [file dirname $gds]
    gds write $gds
    if {[feedback count] > 0} {
        error "[feedback count] problems while writing $gds"
    }

    # Check the drawing with Magic's full rules
    drc on
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    select top cell
    set errors 0
    foreach {why boxes} [drc listall why] {
        incr errors [llength $boxes]
        set first [lmap value [lindex $boxes 0] {expr {$value * 0.005}}]
        puts "stack_source: [llength $boxes] of '$why', first at $first um"
    }
    if {$errors > 0} {
        file delete $gds
        error "$errors DRC errors"
    }
    lassign [box values] x0 y0 x1 y1
    puts [format "stack_source: no DRC error, %.2f by %.2f um" [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}]]
    puts "stack_source: wrote $gds"

} message]} {
    puts stderr "stack_source: $message"
    exit 1
}
quit -noprompt
