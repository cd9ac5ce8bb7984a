# Sink stack layout

source [file join [file dirname [info script]] lib draw.tcl]

set cell stack_sink
set gds build/layout/stack_sink.gds

# Vias at one point from a lower metal up to a higher one
# This replaces the via of lib/draw.tcl, whose li, metal 1 and metal 4 pads
# are sized differently. A flat via keeps its metal 1 within the height of a
# gate bar.
proc via {x y from to {shape tall}} {
    set levels {li m1 m2 m3 m4 m5}
    set first [lsearch $levels $from]
    set last [lsearch $levels $to]
    if {$first < 0 || $last <= $first} {
        error "no via from $from to $to"
    }
    for {set level $first} {$level < $last} {incr level} {
        switch [lindex $levels $level] {
            li {
                pad li $x $y 0.125
                pad mcon $x $y 0.085
                pad m1 $x $y 0.165
            }
            m1 {
                if {$shape eq "flat"} {
                    rect m1 [expr {$x - 0.165}] [expr {$y - 0.13}] [expr {$x + 0.165}] [expr {$y + 0.13}]
                } else {
                    rect m1 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
                }
                pad via1 $x $y 0.13
                pad m2 $x $y 0.19
            }
            m2 {
                pad m2 $x $y 0.19
                pad via2 $x $y 0.14
                pad m3 $x $y 0.25
            }
            m3 {
                pad m3 $x $y 0.25
                pad via3 $x $y 0.16
                pad m4 $x $y 0.25
            }
            m4 {
                pad m4 $x $y 0.65
                pad via4 $x $y 0.59
                pad m5 $x $y 0.8
            }
        }
    }
}

# Tap strip with its contacts, local interconnect and metal 1
proc tap {kind x0 y0 x1 y1} {
    set x0 [expr {min($x0, $x1)}]
    set x1 [expr {max($x0, $x1)}]
    set y0 [expr {min($y0, $y1)}]
    set y1 [expr {max($y0, $y1)}]
    if {$kind eq "p"} {
        set diff mvpsd
        set contact mvpsc
    } else {
        set diff mvnsd
        set contact mvnsc
    }
    rect $diff $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        rect $contact [expr {$x0 + 0.2}] [expr {$y0 + 0.04}] [expr {$x1 - 0.2}] [expr {$y1 - 0.04}]
    } else {
        rect $contact [expr {$x0 + 0.04}] [expr {$y0 + 0.2}] [expr {$x1 - 0.04}] [expr {$y1 - 0.2}]
    }
    rect li $x0 $y0 $x1 $y1
    rect mcon [expr {$x0 + 0.13}] [expr {$y0 + 0.13}] [expr {$x1 - 0.13}] [expr {$y1 - 0.13}]
    rect m1 $x0 $y0 $x1 $y1
}

# Tap ring of strips of a given width, inner edges on a rectangle
proc tap_ring {kind x0 y0 x1 y1 width} {
    tap $kind [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] $y0
    tap $kind [expr {$x0 - $width}] $y1 [expr {$x1 + $width}] [expr {$y1 + $width}]
    tap $kind [expr {$x0 - $width}] $y0 $x0 $y1
    tap $kind $x1 $y0 [expr {$x1 + $width}] $y1
}

# Generate a device of the kit under a name of this block and check its outline
proc make_device {name model expect_width expect_height args} {
    set made [magic::gencell_makecell sky130::$model {*}$args]
    load $made
    select top cell
    lassign [select bbox] x0 y0 x1 y1
    set scale [cif scale out]
    set width [expr {($x1 - $x0) * $scale}]
    set height [expr {($y1 - $y0) * $scale}]
    if {abs($width - $expect_width) > 0.01 || abs($height - $expect_height) > 0.01} {
        error "$name came out [format %.3f $width] x [format %.3f $height] um,\
            not [format %.3f $expect_width] x [format %.3f $expect_height] um as this script assumes"
    }
    if {abs($x0 + $x1) > 1 || abs($y0 + $y1) > 1} {
        error "$name is not centred on its origin"
    }
    cellname rename $made $name
}

# Place a generated device with its centre at a point
proc place {name instance x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $name child 0 0
    identify $instance
}

# Draw a port's metal now and keep its label for the flat cell
proc pin {name layer x0 y0 x1 y1} {
    global pins
    rect $layer $x0 $y0 $x1 $y1
    lappend pins [list $name $layer $x0 $y0 $x1 $y1]
}

# Finger geometry of a generated transistor about its centre: the pitch of
# its contact columns and the height of its gate pads over the diffusion
set finger_pitch 0.79
proc column_x {cx nf k} {
    global finger_pitch
    return [expr {$cx + ($k - $nf / 2.0) * $finger_pitch}]
}

proc gate_x {cx nf k} {
    global finger_pitch
    return [expr {$cx + ($k + 0.5 - $nf / 2.0) * $finger_pitch}]
}

# Join the gate pads of a fingered transistor with metal 1 bars above and
# below; returns the height of the upper bar's centre
proc gate_bars {cx cy nf w pad_offset} {
    set x0 [expr {[gate_x $cx $nf 0] - 0.23}]
    set x1 [expr {[gate_x $cx $nf [expr {$nf - 1}]] + 0.23}]
    set low [expr {$w / 2.0 + $pad_offset}]
    set high [expr {$low + 0.23}]
    rect m1 $x0 [expr {$cy + $low}] $x1 [expr {$cy + $high}]
    rect m1 $x0 [expr {$cy - $high}] $x1 [expr {$cy - $low}]
    return [expr {$cy + ($low + $high) / 2.0}]
}

# Comb of metal 2 tracks over a fingered transistor: even tracks take the
# even contact columns and run left to x_left, odd tracks take the odd
# columns and run right to x_right
proc comb {cx cy nf w tracks x_left x_right} {
    set pitch [expr {$w / double($tracks)}]
    for {set track 0} {$track < $tracks} {incr track} {
        set y [expr {$cy - $w / 2.0 + ($track + 0.5) * $pitch}]
        set first {}
        set last {}
        for {set k [expr {$track % 2}]} {$k <= $nf} {incr k 2} {
            set x [column_x $cx $nf $k]
            via $x $y m1 m2
            if {$first eq {}} {
                set first $x
            }
            set last $x
        }
        if {$track % 2 == 0} {
            hwire m2 $y $x_left [expr {$last + 0.19}] 0.5
        } else {
            hwire m2 $y [expr {$first - 0.19}] $x_right 0.5
        }
    }
}

# Centre of a divider stripe
proc stripe_x {stripe} {
    global first_stripe stripe_pitch
    return [expr {$first_stripe + $stripe * $stripe_pitch}]
}

# Join a tap strip under a metal 2 bar
proc tap_to_bar {x y0 y1} {
    for {set y [expr {$y0 + 0.5}]} {$y < $y1 - 0.4} {set y [expr {$y + 1.5}]} {
        via $x $y m1 m2
    }
}

if {[catch {

    drc off
    load $cell
    snap internal
    box values 0 0 0 0
    set pins {}

    # Generate the devices
    set stack_w 10
    set stack_l 0.5
    set lower_nf 15
    set upper_nf 20
    set lower_half [expr {($lower_nf * $finger_pitch + 0.29) / 2.0}]
    set upper_half [expr {($upper_nf * $finger_pitch + 0.29) / 2.0}]
    make_device stack_lower sky130_fd_pr__nfet_g5v0d10v5 \
        [expr {2 * $lower_half}] [expr {$stack_w + 0.88}] \
        w $stack_w l $stack_l nf $lower_nf guard 0
    make_device stack_upper sky130_fd_pr__nfet_g5v0d10v5 \
        [expr {2 * $upper_half}] [expr {$stack_w + 0.88}] \
        w $stack_w l $stack_l nf $upper_nf guard 0
    set clamp_w 5
    set clamp_nf 16
    set clamp_half [expr {($clamp_nf * $finger_pitch + 0.29) / 2.0}]
    make_device clamp sky130_fd_pr__pfet_g5v0d10v5 \
        [expr {2 * $clamp_half + 0.36}] [expr {$clamp_w + 1.0}] \
        w $clamp_w l $stack_l nf $clamp_nf guard 0
    make_device keeper sky130_fd_pr__pfet_g5v0d10v5 1.44 1.42 w 0.42 l $stack_l nf 1 guard 0
    set unit_side 10
    make_device unit_cap sky130_fd_pr__cap_mim_m3_1 11.86 10.4 w $unit_side l $unit_side
    set joint_side 11
    make_device joint_cap sky130_fd_pr__cap_mim_m3_1 [expr {$joint_side + 1.86}] [expr {$joint_side + 0.4}] \
        w $joint_side l $joint_side
    set trim_side 4.5
    make_device trim_cap sky130_fd_pr__cap_mim_m3_1 [expr {$trim_side + 1.86}] [expr {$trim_side + 0.4}] \
        w $trim_side l $trim_side

    # Divider snakes of 30 strips, with a single strip of the same height as a dummy
    # Magic counts each of the 29 bends in a snake's length, so strips of 74.33 um
    # extract as 2234.9 um. Lengths off the 0.01 um grid extract unevenly.
    set strips 30
    set strip_length 74.33
    set stripe_pitch 0.83
    set snake_half_y [expr {$strip_length / 2.0 + 1.34}]
    make_device snake sky130_fd_pr__res_xhigh_po_0p35 \
        [expr {($strips - 1) * $stripe_pitch + 0.35}] [expr {2 * $snake_half_y}] \
        l $strip_length nx $strips snake 1 guard 0
    make_device dummy sky130_fd_pr__res_xhigh_po_0p35 0.35 [expr {2 * $snake_half_y}] \
        l [expr {$strip_length - 1.48}] nx 1 guard 0
    load $cell
    puts "stack_sink: devices generated"

    # Stack row, WE end on the left: mn3 and mn2 each in an isolated p-well
    # inside one deep n-well, mn1 in the substrate on the right
    set row_y 11.5
    set tap_gap 0.7
    set tap_width 0.6
    set hole_margin 0.6
    set ring_inside 1.6
    set ring_outside 0.4
    set hole_half_y [expr {$stack_w / 2.0 + 0.46 + $tap_gap + $tap_width + $hole_margin}]
    set well_left 3.4
    set deep_left [expr {$well_left + $ring_outside}]
    set hole3_left [expr {$deep_left + $ring_inside}]
    set mn3_x [expr {$hole3_left + $upper_half + $tap_gap + $tap_width + $hole_margin}]
    set hole3_right [expr {$mn3_x + $upper_half + $tap_gap + $tap_width + $hole_margin}]
    set hole2_left [expr {$hole3_right + 2.0}]
    set mn2_x [expr {$hole2_left + $lower_half + $tap_gap + $tap_width + $hole_margin}]
    set hole2_right [expr {$mn2_x + $lower_half + $tap_gap + $tap_width + $hole_margin}]
    set deep_right [expr {$hole2_right + $ring_inside}]
    set well_right [expr {$deep_right + $ring_outside}]
    set deep_bottom [expr {$row_y - $hole_half_y - $ring_inside}]
    set deep_top [expr {$row_y + $hole_half_y + $ring_inside}]
    set mn1_tap_left [expr {$well_right + 0.6}]
    set mn1_x [expr {$mn1_tap_left + $tap_width + $tap_gap + $lower_half}]
    set mn1_tap_right [expr {$mn1_x + $lower_half + $tap_gap}]
    set we_bar 2.0
    set n2_bar [expr {$mn3_x + $upper_half + $tap_gap + $tap_width / 2.0}]
    set n1_bar [expr {$mn2_x + $lower_half + $tap_gap + $tap_width / 2.0}]
    set x_bar [expr {$mn1_tap_right + $tap_width + 1.2}]

    place stack_upper mn3 $mn3_x $row_y
    place stack_lower mn2 $mn2_x $row_y
    place stack_lower mn1 $mn1_x $row_y

    # Deep n-well, one rectangle under each isolated p-well, ringed and split by n-well at vr2
    # The split sits 0.6 um into the n-well bar, so that the bar covers the edge of
    # mn2's half by the kit's 0.4 um outside and 1.03 um inside, and each half is
    # legal on its own.
    set deep_split [expr {$hole3_right + 0.6}]
    rect dnwell $deep_left $deep_bottom $deep_split $deep_top
    rect dnwell $deep_split $deep_bottom $deep_right $deep_top
    set well_bottom [expr {$deep_bottom - $ring_outside}]
    set well_top [expr {$deep_top + $ring_outside}]
    set hole_bottom [expr {$row_y - $hole_half_y}]
    set hole_top [expr {$row_y + $hole_half_y}]
    rect nwell $well_left $well_bottom $well_right $hole_bottom
    rect nwell $well_left $hole_top $well_right $well_top
    rect nwell $well_left $well_bottom $hole3_left $well_top
    rect nwell $hole3_right $well_bottom $hole2_left $well_top
    rect nwell $hole2_right $well_bottom $well_right $well_top
    set ring_tap [expr {($ring_inside + $ring_outside) / 2.0 - 0.25}]
    foreach {x0 x1} [list $well_left $hole3_left $hole3_right $hole2_left $hole2_right $well_right] {
        set middle [expr {($x0 + $x1) / 2.0}]
        tap n [expr {$middle - 0.25}] [expr {$well_bottom + $ring_tap}] [expr {$middle + 0.25}] [expr {$well_top - $ring_tap}]
    }
    tap n [expr {$well_left + $ring_tap}] [expr {$well_bottom + $ring_tap}] [expr {$well_right - $ring_tap}] [expr {$well_bottom + $ring_tap + 0.5}]
    tap n [expr {$well_left + $ring_tap}] [expr {$well_top - $ring_tap - 0.5}] [expr {$well_right - $ring_tap}] [expr {$well_top - $ring_tap}]

    # Tap each isolated p-well to its own net, and the substrate beside mn1
    set tap_y [expr {$stack_w / 2.0 + 0.46 + $tap_gap}]
    foreach {x half} [list $mn3_x $upper_half $mn2_x $lower_half] {
        tap_ring p [expr {$x - $half - $tap_gap}] [expr {$row_y - $tap_y}] \
            [expr {$x + $half + $tap_gap}] [expr {$row_y + $tap_y}] $tap_width
    }
    tap_ring p [expr {$mn1_x - $lower_half - $tap_gap}] [expr {$row_y - $tap_y}] \
        [expr {$mn1_x + $lower_half + $tap_gap}] [expr {$row_y + $tap_y}] $tap_width

    # Gate bars and source-drain combs
    set gate3_y [gate_bars $mn3_x $row_y $upper_nf $stack_w 0.16]
    set gate2_y [gate_bars $mn2_x $row_y $lower_nf $stack_w 0.16]
    set gate1_y [gate_bars $mn1_x $row_y $lower_nf $stack_w 0.16]
    comb $mn3_x $row_y $upper_nf $stack_w 10 $we_bar $n2_bar
    comb $mn2_x $row_y $lower_nf $stack_w 10 $n2_bar $n1_bar
    comb $mn1_x $row_y $lower_nf $stack_w 10 $n1_bar $x_bar
    set bar_bottom [expr {$row_y - $stack_w / 2.0 - 0.2}]
    set bar_top [expr {$row_y + $stack_w / 2.0 + 0.2}]
    foreach x [list $we_bar $n2_bar $n1_bar $x_bar] {
        vwire m2 $x $bar_bottom $bar_top 0.8
    }
    tap_to_bar $n2_bar [expr {$row_y - $tap_y}] [expr {$row_y + $tap_y}]
    tap_to_bar $n1_bar [expr {$row_y - $tap_y}] [expr {$row_y + $tap_y}]
    puts "stack_sink: stack row drawn"

    # PMOS row: clamps and keepers, every n-well at least 4.5 um from the deep n-well
    set pmos_y [expr {$deep_top + 4.5 + 3.8}]
    set pmos_well_bottom [expr {$pmos_y - 3.6}]
    set pmos_well_top [expr {$pmos_y + 3.6}]
    set clamp_pad [expr {$clamp_w / 2.0 + 0.205}]
    set strip_y0 [expr {$pmos_y - $clamp_pad - 0.23}]
    set strip_y1 [expr {$pmos_y + $clamp_pad + 0.23}]

    # High clamp in its n-well at vr2, tapped under the vr2 bar on its left
    set vr2_well_left 4.0
    set vr2_bar [expr {$vr2_well_left + 0.65}]
    set clamphi_x [expr {$vr2_bar + 0.25 + $tap_gap + $clamp_half}]
    set vr2_well_right [expr {$clamphi_x + $clamp_half + 0.6}]
    rect nwell $vr2_well_left $pmos_well_bottom $vr2_well_right $pmos_well_top
    tap n [expr {$vr2_bar - 0.25}] $strip_y0 [expr {$vr2_bar + 0.25}] $strip_y1
    place clamp xclamphi $clamphi_x $pmos_y

    # Low clamp and keep2 in the n-well at g3, tapped under the g3 bar
    set g3_well_left [expr {$vr2_well_right + 2.0}]
    set keep2_x [expr {$g3_well_left + 1.0}]
    set g3_bar [expr {$keep2_x + 1.25}]
    set clamplo_x [expr {$g3_bar + 0.25 + $tap_gap + $clamp_half}]
    set vr1_bar [expr {$clamplo_x + $clamp_half + 0.8}]
    set g3_well_right [expr {$vr1_bar + 0.6}]
    rect nwell $g3_well_left $pmos_well_bottom $g3_well_right $pmos_well_top
    tap n [expr {$g3_bar - 0.25}] $strip_y0 [expr {$g3_bar + 0.25}] $strip_y1
    place clamp xclamplo $clamplo_x $pmos_y
    place keeper xkeep2 $keep2_x $pmos_y

    # Clamp gates join their sources through the gate bars and taps
    foreach {x bar} [list $clamphi_x $vr2_bar $clamplo_x $g3_bar] {
        set high [expr {$pmos_y + $clamp_pad}]
        set low [expr {$pmos_y - $clamp_pad}]
        rect m1 [expr {$bar - 0.25}] $high [expr {[gate_x $x $clamp_nf [expr {$clamp_nf - 1}]] + 0.23}] [expr {$high + 0.23}]
        rect m1 [expr {$bar - 0.25}] [expr {$low - 0.23}] [expr {[gate_x $x $clamp_nf [expr {$clamp_nf - 1}]] + 0.23}] $low
    }
    comb $clamphi_x $pmos_y $clamp_nf $clamp_w 5 $vr2_bar $g3_bar
    comb $clamplo_x $pmos_y $clamp_nf $clamp_w 5 $g3_bar $vr1_bar
    set pmos_bar_bottom [expr {$pmos_y - $clamp_w / 2.0 - 0.1}]
    set pmos_bar_top [expr {$pmos_y + $clamp_w / 2.0 + 0.1}]
    foreach x [list $vr2_bar $g3_bar $vr1_bar] {
        vwire m2 $x $pmos_bar_bottom $pmos_bar_top 0.8
    }
    tap_to_bar $vr2_bar $strip_y0 $strip_y1
    tap_to_bar $g3_bar $strip_y0 $strip_y1
    puts "stack_sink: clamps drawn"

    # Keeper string, each stage in an n-well of its own net with a tap on
    # the stage's source; gates tie to drains, and each source feeds the
    # next stage's drain
    set keeper_pitch 4.9
    set first_keeper_x [expr {$g3_well_right + 2.0 + 1.0}]
    set previous_tap {}
    for {set stage 1} {$stage <= 7} {incr stage} {
        set x [expr {$first_keeper_x + ($stage - 1) * $keeper_pitch}]
        place keeper xkeepwell$stage $x $pmos_y
        tap n [expr {$x + 1.0}] [expr {$pmos_y - 0.6}] [expr {$x + 1.5}] [expr {$pmos_y + 0.6}]
        rect m1 [expr {$x + 0.28}] [expr {$pmos_y - 0.21}] [expr {$x + 1.0}] [expr {$pmos_y + 0.21}]
        rect m1 [expr {$x - 0.51}] [expr {$pmos_y - 0.21}] [expr {$x - 0.28}] [expr {$pmos_y + 0.645}]
        rect m1 [expr {$x - 0.51}] [expr {$pmos_y + 0.415}] [expr {$x + 0.23}] [expr {$pmos_y + 0.645}]
        if {$previous_tap ne {}} {
            rect m1 $previous_tap [expr {$pmos_y - 0.15}] [expr {$x - 0.28}] [expr {$pmos_y + 0.15}]
            set node kw[expr {$stage - 1}]
            pin $node m1 [expr {$previous_tap + 0.2}] [expr {$pmos_y - 0.15}] [expr {$previous_tap + 0.5}] [expr {$pmos_y + 0.15}]
        }
        set previous_tap [expr {$x + 1.5}]
        if {$stage < 7} {
            rect nwell [expr {$x - 1.0}] [expr {$pmos_y - 1.1}] [expr {$x + 1.9}] [expr {$pmos_y + 1.1}]
        }
    }
    set keepwell1_drain [expr {$first_keeper_x - 0.395}]

    # keep1 shares the last stage's n-well at vr1, its gate tied to its source
    set keepwell7_x [expr {$first_keeper_x + 6 * $keeper_pitch}]
    set keep1_x [expr {$keepwell7_x + 2.5}]
    place keeper xkeep1 $keep1_x $pmos_y
    rect nwell [expr {$keepwell7_x - 1.0}] [expr {$pmos_y - 1.1}] [expr {$keep1_x + 1.0}] [expr {$pmos_y + 1.1}]
    rect m1 [expr {$keepwell7_x + 1.5}] [expr {$pmos_y - 0.21}] [expr {$keep1_x - 0.28}] [expr {$pmos_y + 0.21}]
    rect m1 [expr {$keep1_x - 0.51}] [expr {$pmos_y - 0.21}] [expr {$keep1_x - 0.28}] [expr {$pmos_y + 0.645}]
    rect m1 [expr {$keep1_x - 0.51}] [expr {$pmos_y + 0.415}] [expr {$keep1_x + 0.23}] [expr {$pmos_y + 0.645}]
    set keep1_drain [expr {$keep1_x + 0.395}]
    set vr1_tap [expr {$keepwell7_x + 1.25}]

    # keep2 beside the g3 tap, its gate tied to its source
    rect m1 [expr {$keep2_x + 0.28}] [expr {$pmos_y - 0.21}] [expr {$g3_bar - 0.25}] [expr {$pmos_y + 0.21}]
    rect m1 [expr {$keep2_x + 0.28}] [expr {$pmos_y - 0.21}] [expr {$keep2_x + 0.51}] [expr {$pmos_y + 0.645}]
    rect m1 [expr {$keep2_x - 0.23}] [expr {$pmos_y + 0.415}] [expr {$keep2_x + 0.51}] [expr {$pmos_y + 0.645}]
    set keep2_drain [expr {$keep2_x - 0.395}]
    puts "stack_sink: keepers drawn"

    # Channel between the stack and the PMOS row: horizontal metal 3
    # tracks, metal 2 down to the stack and up to the row
    set g3_track [expr {$well_top + 0.75}]
    set n2_track [expr {$g3_track + 0.9}]
    set vr1_track [expr {$n2_track + 0.9}]
    set n1_track [expr {$vr1_track + 0.9}]
    set row_foot [expr {$pmos_y - $clamp_w / 2.0}]

    # g3: mn3 gate to the g3 bar
    set gate3_x [gate_x $mn3_x $upper_nf [expr {$upper_nf / 2}]]
    via $gate3_x $gate3_y m1 m2 flat
    vwire m2 $gate3_x $gate3_y $g3_track 0.4
    via $gate3_x $g3_track m2 m3
    vwire m2 $g3_bar $g3_track $row_foot 0.8
    via $g3_bar $g3_track m2 m3
    hwire m3 $g3_track [expr {$gate3_x - 0.25}] [expr {$g3_bar + 0.25}] 0.5

    # n2: stack bar to keep2 and the first keeper stage
    vwire m2 $n2_bar $bar_top $n2_track 0.8
    via $n2_bar $n2_track m2 m3
    via $keep2_drain $pmos_y m1 m3
    vwire m3 $keep2_drain $n2_track $pmos_y 0.5
    via $keepwell1_drain $pmos_y m1 m2
    vwire m2 $keepwell1_drain $n2_track $pmos_y 0.4
    via $keepwell1_drain $n2_track m2 m3
    hwire m3 $n2_track [expr {$keep2_drain - 0.25}] [expr {$keepwell1_drain + 0.25}] 0.5

    # vr1: mn2 gate to the low clamp's drain bar and the last stage's well
    set gate2_x [gate_x $mn2_x $lower_nf [expr {$lower_nf / 2}]]
    via $gate2_x $gate2_y m1 m2 flat
    vwire m2 $gate2_x $gate2_y $vr1_track 0.4
    via $gate2_x $vr1_track m2 m3
    vwire m2 $vr1_bar $vr1_track $row_foot 0.8
    via $vr1_bar $vr1_track m2 m3
    via $vr1_tap $pmos_y m1 m2
    vwire m2 $vr1_tap $vr1_track $pmos_y 0.4
    via $vr1_tap $vr1_track m2 m3
    hwire m3 $vr1_track [expr {$gate2_x - 0.25}] [expr {$vr1_tap + 0.25}] 0.5

    # n1: stack bar to keep1
    vwire m2 $n1_bar $bar_top $n1_track 0.8
    via $n1_bar $n1_track m2 m3
    via $keep1_drain $pmos_y m1 m2
    vwire m2 $keep1_drain $n1_track $pmos_y 0.4
    via $keep1_drain $n1_track m2 m3
    hwire m3 $n1_track [expr {$n1_bar - 0.25}] [expr {$keep1_drain + 0.25}] 0.5

    # vr2: the high clamp's bar down to the deep n-well ring
    set ring_top_y [expr {$well_top - $ring_tap - 0.25}]
    vwire m2 $vr2_bar $ring_top_y $row_foot 0.8
    via $vr2_bar $ring_top_y m1 m2
    puts "stack_sink: channel routed"

    # Capacitor array in common centroid, rows bottom up: coupling units (c),
    # hold units (h) and dummies (d) with both plates on vret
    # A coupling unit reaches up into the gap above it, the others down into
    # the gap below. Each gap carries, upwards, a we line (metal 4), a g3
    # line (metal 4) and a vret line (metal 3).
    set pattern {
        {h h c h h}
        {d c h c d}
        {h h c h h}
    }
    set array_x 34.0
    set unit_pitch_x 13.01
    set gap_height 4.63
    set unit_pitch_y [expr {$unit_side + $gap_height}]
    # The kit's unit has its contact strip on the right, so its capacitor sits
    # 0.73 um left of the cell's centre.
    set capm_dx -0.73
    set we_offset 0.725
    set g3_offset 2.165
    set vret_offset 3.015
    set vret_y [expr {$pmos_well_top + 1.0}]
    set gap_first [expr {$vret_y - $vret_offset}]
    set counts {c 0 h 0 d 0}
    for {set row 0} {$row < 3} {incr row} {
        set bottom [expr {$gap_first + $row * $unit_pitch_y + $gap_height}]
        set top [expr {$bottom + $unit_side}]
        set below [expr {$bottom - $gap_height}]
        for {set column 0} {$column < 5} {incr column} {
            set kind [lindex $pattern $row $column]
            dict incr counts $kind
            set x [expr {$array_x + ($column - 2) * $unit_pitch_x}]
            place unit_cap cap_${row}_$column [expr {$x - $capm_dx}] [expr {$bottom + $unit_side / 2.0}]
            switch $kind {
                c {
                    rect m4 [expr {$x - 2.0}] [expr {$top - 0.5}] [expr {$x - 1.0}] [expr {$top + $we_offset}]
                    rect m3 [expr {$x + 1.0}] $top [expr {$x + 2.0}] [expr {$top + $g3_offset}]
                    via [expr {$x + 1.5}] [expr {$top + $g3_offset}] m3 m4
                }
                h {
                    rect m4 [expr {$x - 2.0}] [expr {$below + $g3_offset}] [expr {$x - 1.0}] [expr {$bottom + 0.5}]
                    rect m3 [expr {$x + 1.0}] [expr {$below + $vret_offset}] [expr {$x + 2.0}] $bottom
                }
                d {
                    rect m4 [expr {$x - 2.0}] [expr {$below + $vret_offset}] [expr {$x - 1.0}] [expr {$bottom + 0.5}]
                    via [expr {$x - 1.5}] [expr {$below + $vret_offset}] m3 m4
                    rect m3 [expr {$x + 1.0}] [expr {$below + $vret_offset}] [expr {$x + 2.0}] $bottom
                }
            }
        }
    }
    if {[dict get $counts c] != 4 || [dict get $counts h] != 9} {
        error "the capacitor pattern holds [dict get $counts c] coupling and [dict get $counts h] hold units"
    }

    # Draw the lines in the four gaps
    # we joins on a metal 4 bar right of the array and vret on a metal 3 bar
    # inside it. The top gap takes vret only from the divider's end.
    set array_left [expr {$array_x - 2 * $unit_pitch_x - 5.2}]
    set array_right [expr {$array_x + 2 * $unit_pitch_x + 6.66}]
    set vret_bar [expr {$array_right + 0.7}]
    set we_right [expr {$array_right + 1.7}]
    for {set gap 0} {$gap <= 3} {incr gap} {
        set y [expr {$gap_first + $gap * $unit_pitch_y}]
        if {$gap > 0} {
            hwire m4 [expr {$y + $we_offset}] [expr {$array_left + 0.5}] [expr {$we_right + 0.25}] 0.35
        }
        hwire m4 [expr {$y + $g3_offset}] [expr {$array_left + 0.5}] [expr {$array_right - 0.5}] 0.45
        via $array_x [expr {$y + $g3_offset}] m4 m5
        if {$gap < 3} {
            hwire m3 [expr {$y + $vret_offset}] [expr {$array_left + 0.5}] [expr {$vret_bar + 0.25}] 0.45
        }
    }
    set top_gap [expr {$gap_first + 3 * $unit_pitch_y}]
    vwire m3 $vret_bar $vret_y [expr {$top_gap + $vret_offset + 0.225}] 0.5
    pin vret m3 [expr {$array_right - 3.0}] [expr {$vret_y - 0.2}] [expr {$array_right - 2.5}] [expr {$vret_y + 0.2}]

    # Join the g3 lines with a metal 5 spine on the array's axis, and take
    # g3 down to the channel in metal 4
    set g3_low [expr {$gap_first + $g3_offset}]
    set g3_high [expr {$top_gap + $g3_offset}]
    vwire m5 $array_x $g3_low $g3_high 1.6
    vwire m4 $array_x $g3_track $g3_low 0.5
    via $array_x $g3_track m3 m4
    hwire m3 $g3_track $g3_bar [expr {$array_x + 0.25}] 0.5

    # Place the trim capacitor right of the array, below the we bar
    # Any metal 3 edge that faces a capacitor must stand 1.34 um off it (capm.11),
    # so the bottom plate reaches the vret bar through a short stub.
    set trim_left [expr {$vret_bar + 0.25 + 1.4}]
    set trim_x [expr {$trim_left - $capm_dx + $trim_side / 2.0}]
    set trim_y [expr {$vret_y + $trim_side / 2.0 + 0.2}]
    place trim_cap xtrim $trim_x $trim_y
    hwire m3 $trim_y $vret_bar [expr {$trim_left + 0.5}] 1.0
    set trim_plate [expr {$trim_left + 0.2}]
    hwire m4 $g3_low [expr {$array_right - 0.5}] [expr {$trim_plate + 1.0}] 0.45
    vwire m4 [expr {$trim_plate + 0.5}] [expr {$g3_low - 0.225}] $trim_y 1.0
    puts "stack_sink: capacitor array drawn"

    # Divider: three snakes in a row, xrwe's two either side of xrret, with
    # a dummy strip tied to vss at each end
    # Strips are numbered 0 to 91 from the left dummy. WE enters the right
    # snake at strip 90, its far end jumps to strip 1, and the left snake ends
    # on g3 beside the start of xrret, so that g3 sits on the array's axis.
    set we_line [expr {$top_gap + 4.2}]
    set jump_line [expr {$we_line + 1.2}]
    set divider_bottom [expr {$jump_line + 1.4}]
    set divider_y [expr {$divider_bottom + $snake_half_y}]
    set divider_top [expr {$divider_bottom + 2 * $snake_half_y}]
    set first_stripe [expr {$array_x - 30.5 * $stripe_pitch}]
    foreach name {xrwe_a xrret xrwe_b} first {1 31 61} {
        place snake $name [stripe_x [expr {$first + 14.5}]] $divider_y
    }
    place dummy xdummy_left [stripe_x 0] $divider_y
    place dummy xdummy_right [stripe_x 91] $divider_y

    # Contact the snakes' ends from below
    set foot [expr {$divider_bottom - 0.35}]
    foreach stripe {1 30 31 60 61 90} {
        set x [stripe_x $stripe]
        rect li [expr {$x - 0.175}] [expr {$divider_bottom - 0.55}] [expr {$x + 0.175}] [expr {$divider_bottom + 0.1}]
        via $x $foot li m1
    }

    # Ring the divider with substrate taps and tie the dummies to them
    set ring_x0 [expr {$first_stripe - 0.175 - 0.46 - 1.0}]
    set ring_x1 [expr {[stripe_x 91] + 0.175 + 0.46 + 1.0}]
    set ring_y0 [expr {$divider_bottom - 1.23}]
    set ring_y1 [expr {$divider_top + 1.23}]
    tap_ring p $ring_x0 $ring_y0 $ring_x1 $ring_y1 $tap_width
    foreach stripe {0 91} edge [list $ring_x0 $ring_x1] {
        set x [stripe_x $stripe]
        rect m1 $x [expr {$divider_bottom + 0.03}] $edge [expr {$divider_bottom + 0.48}]
        rect m1 $x [expr {$divider_top - 0.48}] $edge [expr {$divider_top - 0.03}]
    }

    # Take the divider's ends down: g3 to the spine and vret to the top
    # gap in metal 3, the jump in metal 2, WE in metal 4
    rect m1 [expr {[stripe_x 30] - 0.165}] [expr {$foot - 0.165}] [expr {[stripe_x 31] + 0.165}] [expr {$foot + 0.165}]
    via $array_x $foot m1 m3
    vwire m3 $array_x $g3_high $foot 0.5
    via $array_x $g3_high m3 m4
    via [stripe_x 60] $foot m1 m3
    vwire m3 [stripe_x 60] [expr {$top_gap + $vret_offset}] $foot 0.5
    hwire m3 [expr {$top_gap + $vret_offset}] [expr {[stripe_x 60] - 0.25}] [expr {$vret_bar + 0.25}] 0.45
    foreach stripe {1 61} {
        via [stripe_x $stripe] $foot m1 m2
        vwire m2 [stripe_x $stripe] [expr {$jump_line - 0.25}] $foot 0.38
    }
    hwire m2 $jump_line [expr {[stripe_x 1] - 0.19}] [expr {[stripe_x 61] + 0.19}] 0.5
    via [stripe_x 90] $foot m1 m4
    vwire m4 [stripe_x 90] [expr {$we_line - 0.5}] $foot 0.5
    puts "stack_sink: divider drawn"

    # WE: the stack's bar rises on the left to a metal 4 line under the
    # divider, which the array's we bar and the divider's end join
    vwire m2 $we_bar $bar_top $we_line 0.8
    via $we_bar $we_line m2 m4
    hwire m4 $we_line [expr {$we_bar - 0.25}] [expr {[stripe_x 90] + 0.25}] 1.0
    vwire m4 $we_right [expr {$gap_first + $unit_pitch_y + $we_offset}] $we_line 0.5
    pin we m2 [expr {$we_bar - 0.4}] [expr {$pmos_y - 0.5}] [expr {$we_bar + 0.4}] [expr {$pmos_y + 0.5}]

    # Place the joint capacitor right of the array, under the WE line
    # The cell's own metal 4 strip takes its bottom plate up to the WE line,
    # and the top plate crosses that line in metal 3 to the jump.
    set joint_x [expr {$we_right + 1.05 + $joint_side / 2.0 + 0.93}]
    set joint_y [expr {$we_line - 2.75 - $joint_side / 2.0}]
    place joint_cap xjwe $joint_x $joint_y
    vwire m4 [expr {$joint_x + $joint_side / 2.0 + 0.67}] $joint_y $we_line 0.48
    set joint_tap [expr {$joint_x + $capm_dx - $joint_side / 2.0 + 0.45}]
    set joint_via [expr {$we_line - 1.1}]
    vwire m4 $joint_tap $joint_y $joint_via 0.5
    via $joint_tap $joint_via m3 m4
    vwire m3 $joint_tap $joint_via $jump_line 0.5
    via $joint_tap $jump_line m2 m3
    hwire m2 $jump_line [stripe_x 61] [expr {$joint_tap + 0.19}] 0.5
    puts "stack_sink: joint capacitor drawn"

    # Outer guard ring, joined to the divider's ring and to mn1's taps
    set outer_x0 0.6
    set outer_y0 1.0
    set outer_x1 [expr {$ring_x1 + $tap_width + 1.0}]
    set outer_y1 [expr {$ring_y1 + $tap_width + 1.0}]
    tap_ring p $outer_x0 $outer_y0 $outer_x1 $outer_y1 $tap_width
    rect m1 [expr {$ring_x1 + $tap_width}] [expr {$ring_y0 - $tap_width}] $outer_x1 [expr {$ring_y0 + 1.0}]
    rect m1 [expr {$ring_x1 - 1.0}] [expr {$ring_y1 + $tap_width}] [expr {$ring_x1 + $tap_width}] $outer_y1
    set mn1_strap [expr {$mn1_x + $lower_half - 1.0}]
    vwire m1 $mn1_strap $outer_y0 [expr {$row_y - $tap_y}] 1.0
    pin vss m1 [expr {$outer_x1 - 6.0}] [expr {$outer_y0 - $tap_width}] [expr {$outer_x1 - 5.0}] $outer_y0

    # mn1 gate down to its port, x on its bar
    set gate1_x [gate_x $mn1_x $lower_nf [expr {$lower_nf / 2}]]
    set gate1_low [expr {2 * $row_y - $gate1_y}]
    via $gate1_x $gate1_low m1 m2 flat
    vwire m2 $gate1_x [expr {$outer_y0 + 0.6}] $gate1_low 0.4
    pin g1 m2 [expr {$gate1_x - 0.2}] [expr {$outer_y0 + 0.6}] [expr {$gate1_x + 0.2}] [expr {$outer_y0 + 1.1}]
    pin x m2 [expr {$x_bar - 0.4}] [expr {$row_y - 0.5}] [expr {$x_bar + 0.4}] [expr {$row_y + 0.5}]

    # Ports on the channel tracks and bars
    pin g3 m3 [expr {$gate3_x + 0.5}] [expr {$g3_track - 0.25}] [expr {$gate3_x + 1.0}] [expr {$g3_track + 0.25}]
    pin n2 m3 [expr {$n2_bar + 1.0}] [expr {$n2_track - 0.25}] [expr {$n2_bar + 1.5}] [expr {$n2_track + 0.25}]
    pin vr1 m3 [expr {$vr1_bar + 1.0}] [expr {$vr1_track - 0.25}] [expr {$vr1_bar + 1.5}] [expr {$vr1_track + 0.25}]
    pin n1 m3 [expr {$n1_bar + 1.0}] [expr {$n1_track - 0.25}] [expr {$n1_bar + 1.5}] [expr {$n1_track + 0.25}]
    pin vr2 m2 [expr {$vr2_bar - 0.4}] [expr {$g3_track - 0.25}] [expr {$vr2_bar + 0.4}] [expr {$g3_track + 0.25}]

    # Label vh on a piece of its own, since no device of the stack uses it
    pin vh m2 [expr {$x_bar - 0.5}] [expr {$row_y + 7.0}] [expr {$x_bar + 0.5}] [expr {$row_y + 8.0}]
    puts "stack_sink: ports drawn"

    # Flatten before writing
    # Magic derives the thick-oxide layer cell by cell, so siblings closer than
    # its spacing rule keep separate HVI shapes. A flat copy merges them.
    cellname rename $cell ${cell}_placed
    flatten $cell
    load $cell
    foreach pin $pins {
        lassign $pin name layer x0 y0 x1 y1
        box values [u $x0] [u $y0] [u $x1] [u $y1]
        label $name c $layer
    }

    # Write the GDS before the rule check
    # A DRC check in this Magic drops the divider's URPM layer (79/20) from
    # any GDS written after it, and the stripes then extract as res_generic_po.
    file mkdir [file dirname $gds]
    file delete $gds
    gds write $gds
    if {[feedback count] > 0} {
        file delete $gds
        error "[feedback count] problems while writing $gds"
    }

    # Check the rules in Magic's full deck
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
        puts "stack_sink: [llength $boxes] of '$why', first at $first um"
    }
    lassign [box values] x0 y0 x1 y1
    puts [format "stack_sink: %.2f by %.2f um" [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}]]
    if {$errors > 0} {
        file delete $gds
        error "$errors DRC errors"
    }
    puts "stack_sink: no DRC error, wrote $gds"
} message]} {
    puts stderr "stack_sink: $message"
    exit 1
}
quit -noprompt
