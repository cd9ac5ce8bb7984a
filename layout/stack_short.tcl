# Short stack layout

source [file join [file dirname [info script]] lib draw.tcl]

set cell stack_short
set gds build/layout/stack_short.gds

# Vias at one point from a lower metal up to a higher one
# This replaces the via of lib/draw.tcl, which has no li pad and lands on a
# larger metal 4 pad.
proc via {x y from to} {
    set levels {li m1 m2 m3 m4}
    set first [lsearch $levels $from]
    set last [lsearch $levels $to]
    if {$first < 0 || $last <= $first} {
        error "no via from $from to $to"
    }
    for {set level $first} {$level < $last} {incr level} {
        switch [lindex $levels $level] {
            li {
                pad li $x $y 0.13
                pad mcon $x $y 0.085
                pad m1 $x $y 0.16
            }
            m1 {
                pad m1 $x $y 0.16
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
                pad m4 $x $y 0.22
            }
        }
    }
}

# Outline of the loaded cell in microns
proc outline {} {
    units microns
    select top cell
    set bbox [select bbox]
    select clear
    return $bbox
}

# Generate a transistor once for each size, with its gate contacts on top
# Columns are the centres of the contact strips, sources and drains in turn.
proc mos_cell {type w l nf} {
    global cells top
    set key mos/$type/$w/$l/$nf
    if {[dict exists $cells $key]} {
        return $key
    }
    set model [dict get {n sky130_fd_pr__nfet_g5v0d10v5 p sky130_fd_pr__pfet_g5v0d10v5} $type]
    set made [magic::gencell_makecell sky130::$model w $w l $l nf $nf guard 0 topc 1 botc 0]
    load $made
    lassign [outline] x0 y0 x1 y1
    set contacts [find {mvndiffc mvpdiffc} $x0 $y0 $x1 $y1]
    if {$contacts eq {}} {
        error "generated $model ($w/$l x $nf) has no diffusion contact"
    }
    lassign $contacts cx0 cy0 cx1 cy1
    set gate [find m1 $x0 [expr {$cy1 + 0.15}] $x1 $y1]
    if {$gate eq {}} {
        error "generated $model ($w/$l x $nf) has no gate contact on top"
    }
    set pitch [expr {($cx1 - $cx0 - 0.17) / $nf}]
    if {abs($pitch - $l - 0.29) > 0.01} {
        error "generated $model ($w/$l x $nf) has contacts [format %.3f $pitch] um apart"
    }
    set columns {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend columns [expr {$cx0 + 0.085 + $index * $pitch}]
    }
    units internal
    load $top
    dict set cells $key [dict create cell $made box [list $x0 $y0 $x1 $y1] \
        contacts $contacts gate $gate columns $columns]
    return $key
}

# Place a generated cell with its origin at (x, y)
proc place {key instance x y} {
    global cells
    lassign [dict get $cells $key box] x0 y0 x1 y1
    box position [u [expr {$x + $x0}]] [u [expr {$y + $y0}]]
    getcell [dict get $cells $key cell]
    identify $instance
    if {[instance list exists $instance] eq ""} {
        error "instance $instance was not placed"
    }
}

# Tap strip with local interconnect and metal 1 along it
proc tap {x y0 y1 diff contact} {
    rect $diff [expr {$x - 0.205}] [expr {$y0 - 0.12}] [expr {$x + 0.205}] [expr {$y1 + 0.12}]
    rect $contact [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect li [expr {$x - 0.085}] [expr {$y0 - 0.08}] [expr {$x + 0.085}] [expr {$y1 + 0.08}]
    for {set y [expr {$y0 + 0.5}]} {$y < $y1 - 0.25} {set y [expr {$y + 0.5}]} {
        pad mcon $x $y 0.085
    }
    vwire m1 $x $y0 $y1 0.29
}

# Tap ring through the centres of its sides, with contacts clear of the corners
proc tap_ring {x0 y0 x1 y1 diff contact} {
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect $diff [expr {$a - 0.205}] [expr {$b - 0.205}] [expr {$c + 0.205}] [expr {$d + 0.205}]
    }
    foreach {a b c d} [list [expr {$x0 + 0.5}] $y0 [expr {$x1 - 0.5}] $y0 \
        [expr {$x0 + 0.5}] $y1 [expr {$x1 - 0.5}] $y1 \
        $x0 [expr {$y0 + 0.5}] $x0 [expr {$y1 - 0.5}] \
        $x1 [expr {$y0 + 0.5}] $x1 [expr {$y1 - 0.5}]] {
        rect $contact [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect m1 [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
    }
    for {set x [expr {$x0 + 1.0}]} {$x < $x1 - 0.9} {set x [expr {$x + 0.5}]} {
        pad mcon $x $y0 0.085
        pad mcon $x $y1 0.085
    }
    for {set y [expr {$y0 + 1.0}]} {$y < $y1 - 0.9} {set y [expr {$y + 0.5}]} {
        pad mcon $x0 $y 0.085
        pad mcon $x1 $y 0.085
    }
}

# Record a terminal of a channel: net, x, the end of the stub at the
# device, and the stub's layer
proc terminal {channel net x y layer} {
    global channels
    dict lappend channels $channel [list $net $x $y $layer]
}

# Place a row of MIM capacitors from x, with the capm edges that face the
# channel (below or above the row) at y, and record both plates' terminals
# in the channel; return the row's right end
proc capacitor_row {x y channel side capacitors} {
    global cells
    foreach {key name topnet bottomnet} $capacitors {
        set capacitor [dict get $cells cap/$key]
        lassign [dict get $capacitor box] cx0 cy0 cx1 cy1
        lassign [dict get $capacitor capm] kx0 ky0 kx1 ky1
        lassign [dict get $capacitor plate] tx0 ty0 tx1 ty1
        lassign [dict get $capacitor strip] sx0 sy0 sx1 sy1
        set ox [expr {$x - $cx0}]
        if {$side eq "below"} {
            set oy [expr {$y - $ky0}]
            set top_end [expr {$oy + $ty0 + 0.3}]
            set bottom_end [expr {$oy + $sy0 + 0.3}]
        } elseif {$side ne "above"} {
            error "capacitor_row: side $side is neither below nor above"
        } else {
            set oy [expr {$y - $ky1}]
            set top_end [expr {$oy + $ty1 - 0.3}]
            set bottom_end [expr {$oy + $sy1 - 0.3}]
        }
        place cap/$key $name $ox $oy
        terminal $channel $topnet [expr {$ox + ($tx0 + $tx1) / 2.0}] $top_end m4
        terminal $channel $bottomnet [expr {$ox + ($sx0 + $sx1) / 2.0}] $bottom_end m4
        set x [expr {$x + $cx1 - $cx0 + 1.6}]
    }
    return $x
}

# Draw a channel: one m2 track a net, stubs from the terminals down (or up)
# to their tracks, and bused tracks run left to their bus
proc route {channel first step} {
    global channels buses tracks bus_reach jumpers
    set nets {}
    foreach end [dict get $channels $channel] {
        set net [lindex $end 0]
        if {[lsearch -exact $nets $net] < 0} {
            lappend nets $net
        }
    }
    set bused {}
    set local {}
    foreach net $nets {
        if {[dict exists $buses $net]} {
            lappend bused $net
        } else {
            lappend local $net
        }
    }
    set index 0
    foreach net [concat $bused $local] {
        set y [expr {$first + $index * $step}]
        dict set tracks $channel $net $y
        set low {}
        set high {}
        foreach end [dict get $channels $channel] {
            lassign $end name x
            if {$name ne $net} {
                continue
            }
            set low [expr {$low eq {} ? $x : min($low, $x)}]
            set high [expr {$high eq {} ? $x : max($high, $x)}]
        }
        if {[dict exists $jumpers $net]} {
            set x [dict get $jumpers $net]
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
        }
        if {[dict exists $buses $net]} {
            set low [dict get $buses $net]
            via $low $y m2 m3
            dict lappend bus_reach $net $y
        }
        hwire m2 $y [expr {$low - 0.2}] [expr {$high + 0.2}] 0.38
        incr index
    }
    foreach end [dict get $channels $channel] {
        lassign $end net x y0 layer
        set y [dict get $tracks $channel $net]
        switch $layer {
            m1 {
                vwire m1 $x $y0 $y 0.23
                via $x $y m1 m2
            }
            m3 {
                vwire m3 $x $y0 $y 0.4
                via $x $y m2 m3
            }
            m4 {
                vwire m4 $x $y0 $y 0.5
                via $x $y m3 m4
                via $x $y m2 m3
            }
        }
    }
    return [expr {$first + ([llength $nets] - 1) * $step}]
}

# Join a local net's tracks in two channels with an m3 jumper
proc jumper {net lower upper} {
    global tracks jumpers
    set x [dict get $jumpers $net]
    set y0 [dict get $tracks $lower $net]
    set y1 [dict get $tracks $upper $net]
    via $x $y0 m2 m3
    via $x $y1 m2 m3
    vwire m3 $x $y0 $y1 0.4
}

# Keep a port's label for the flat cell
proc pin {name layer x0 y0 x1 y1} {
    global pins
    lappend pins [list $name $layer $x0 $y0 $x1 $y1]
}

# Label the ports in the flat cell, in the schematic's order
proc label_pins {order} {
    global pins
    foreach pin $pins {
        lassign $pin name layer x0 y0 x1 y1
        box values [u $x0] [u $y0] [u $x1] [u $y1]
        label $name c $layer
        set index [lsearch -exact $order $name]
        if {$index < 0} {
            error "$name is no port of the schematic"
        }
        port make [expr {$index + 1}]
    }
}

# Count the source, drain and tap nets of a row
proc channel_size {groups} {
    global mos
    set nets {}
    foreach group $groups {
        lassign $group well net items
        foreach item $items {
            set found [list $net]
            if {$item ne "tap"} {
                lassign [dict get $mos $item nets] drain gate source
                set found [list $drain $source]
            }
            foreach name $found {
                if {[lsearch -exact $nets $name] < 0} {
                    lappend nets $name
                }
            }
        }
    }
    return [llength $nets]
}

# Place a row of transistors and taps, grouped by well, left to right
# Items are aligned on the bottom of their contact strips at base. Each
# item records its stubs: sources and drains down to the lower channel,
# gates up to the upper one. Returns the groups' extents.
proc mos_row {x base groups gap lower upper} {
    global mos cells
    set extents {}
    set top $base
    foreach group $groups {
        lassign $group well net items
        set diff [expr {$well eq "nwell" ? "mvnsd" : "mvpsd"}]
        set contact [expr {$well eq "nwell" ? "mvnsc" : "mvpsc"}]
        set start $x
        set high $base
        foreach item $items {
            if {$item eq "tap"} {
                continue
            }
            set key [dict get $mos $item key]
            lassign [dict get $cells $key contacts] cx0 cy0 cx1 cy1
            set high [expr {max($high, $base + $cy1 - $cy0)}]
        }
        set tap_top [expr {max($high, $base + 1.0)}]
        foreach item $items {
            if {$item eq "tap"} {
                set centre [expr {$x + 0.205}]
                tap $centre $base $tap_top $diff $contact
                terminal $lower $net $centre [expr {$base + 0.2}] m1
                set x [expr {$x + 0.41 + 1.0}]
                continue
            }
            set key [dict get $mos $item key]
            lassign [dict get $mos $item nets] drain gate source
            lassign [dict get $cells $key box] bx0 by0 bx1 by1
            lassign [dict get $cells $key contacts] cx0 cy0 cx1 cy1
            lassign [dict get $cells $key gate] gx0 gy0 gx1 gy1
            set ox [expr {$x - $bx0}]
            set oy [expr {$base - $cy0}]
            place $key $item $ox $oy
            set index 0
            foreach column [dict get $cells $key columns] {
                set side [expr {$index % 2 == 0 ? $source : $drain}]
                terminal $lower $side [expr {$ox + $column}] [expr {$base + 0.2}] m1
                incr index
            }

            # Join the gate contacts and take the gate up
            rect m1 [expr {$ox + $gx0}] [expr {$oy + $gy0}] [expr {$ox + $gx1}] [expr {$oy + $gy1}]
            set gate_x [expr {$ox + ($gx0 + $gx1) / 2.0}]
            terminal $upper $gate $gate_x [expr {$oy + $gy0 + 0.1}] m1
            dict set mos $item gate_x $gate_x
            set top [expr {max($top, $oy + $gy1)}]
            set x [expr {$x + $bx1 - $bx0 + 1.0}]
        }
        set x [expr {$x - 1.0}]
        lappend extents [list $well $net $start $x [expr {$tap_top + 0.15}]]
        set x [expr {$x + $gap}]
    }
    return [list $extents $top]
}

if {[catch {

    drc off
    set top $cell
    load $top -force
    box values 0 0 0 0
    set cells [dict create]
    set channels [dict create]
    set tracks [dict create]
    set bus_reach [dict create]
    set jumpers [dict create]
    set pins {}
    set ports {vret we gs gsb short_on vh vr2 vr1 vss pw1 pw3 n1 g3 kw1 kw2 kw3 kw4 kw5 kw6}

    # Transistors: type, finger width, length, fingers, drain gate source
    # Wide devices are split into fingers of equal width.
    set mos [dict create]
    foreach {name type w l nf nets} {
        ms1        n 10   0.5 2 {n1 g1 vret}
        xbody1a    n 0.42 0.5 1 {pw1 n1 vret}
        xbody1b    n 0.42 0.5 1 {pw1 vret n1}
        ms2        p 10   0.5 4 {n2 g2 n1}
        ms3        n 10   0.5 6 {we g3 n2}
        xbody3a    n 0.42 0.5 1 {pw3 we n2}
        xbody3b    n 0.42 0.5 1 {pw3 n2 we}
        xg2up      p 0.42 20  1 {g2 short_on vr1}
        xg2level   p 2    0.5 1 {g2 g2 vr1}
        xg2down    n 0.42 12  1 {g2 short_on vss}
        xdrvg1p    p 0.42 4   1 {g1 gsb gs}
        xdrvg1n    n 0.42 1   1 {g1 gsb vr1}
        xdrvg3     p 0.42 4   1 {g3 gsb gs}
        xhpn       n 8    0.5 2 {hp gsb vr1}
        xhpp       p 0.42 4   1 {hp gsb vr2}
        xhpclamp   p 10   0.5 2 {hp vr2 vr2}
        xclamplo   p 10   0.5 2 {vr1 g3 g3}
        xclamphi   p 10   0.5 8 {g3 vr2 vr2}
        xkeepwell1 p 0.42 0.5 1 {n2 n2 kw1}
        xkeepwell2 p 0.42 0.5 1 {kw1 kw1 kw2}
        xkeepwell3 p 0.42 0.5 1 {kw2 kw2 kw3}
        xkeepwell4 p 0.42 0.5 1 {kw3 kw3 kw4}
        xkeepwell5 p 0.42 0.5 1 {kw4 kw4 kw5}
        xkeepwell6 p 0.42 0.5 1 {kw5 kw5 kw6}
        xkeepwell7 p 0.42 0.5 1 {kw6 kw6 vr1}
    } {
        dict set mos $name [dict create key [mos_cell $type $w $l $nf] nets $nets]
    }
    puts "stack_short: [dict size $mos] transistors generated"

    # Divider capacitors
    # The coupling and hold pair is built from equal units, 13 and 22 of them.
    set unit_side 4.9
    foreach {key w l} [list unit $unit_side $unit_side kick 10 10 hold 16 16 comp 19 19 \
        joint_cm 15 15 joint_we 10 10 trim 2.5 2.5] {
        set made [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
        load $made
        lassign [outline] x0 y0 x1 y1
        set capm [find mimcap $x0 $y0 $x1 $y1]
        set plates [find m4 $x0 $y0 [expr {[lindex $capm 2] + 0.1}] $y1]
        set strip [find m4 [expr {[lindex $capm 2] + 0.1}] $y0 $x1 $y1]
        units internal
        load $top
        dict set cells cap/$key [dict create cell $made box [list $x0 $y0 $x1 $y1] \
            capm $capm plate $plates strip $strip]
    }

    # Divider resistors: seven equal snakes of 20 strips
    # The bends add 0.263 um each, so a snake is 2232.5 um long, the return
    # resistor takes one, and each of the others two in series.
    set strips 20
    set strip_l 111.375
    set made [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
        l $strip_l nx $strips snake 1 guard 0]
    load $made
    lassign [outline] x0 y0 x1 y1
    set ends [list [find xpc $x0 $y0 [expr {$x0 + 0.5}] [expr {$y0 + 3.0}]] \
        [find xpc [expr {$x1 - 0.5}] $y0 $x1 [expr {$y0 + 3.0}]]]
    units internal
    load $top
    dict set cells snake [dict create cell $made box [list $x0 $y0 $x1 $y1] ends $ends]
    puts "stack_short: capacitors and resistors generated"

    # Buses on m3 to the left of the block, innermost first
    set left 0.0
    set buses [dict create]
    set index 0
    foreach net {g3 hp we gsb g2 n2 n1 g1 vret gs vr1 cm vss} {
        dict set buses $net [expr {$left - 1.5 - 1.2 * $index}]
        incr index
    }
    set ring_left [expr {$left - 1.5 - 1.2 * $index - 1.0}]

    # Row 1: isolated p-wells over one deep n-well at vr2
    # ms1 and ms3 sit in p-wells of their own, the vr1 drivers in a third,
    # and the vr2 PMOS in the n-well strip that divides them.
    set dnw_x0 [expr {$left + 2.5}]
    set dnw_y0 3.0
    set row1_groups {
        {pwell pw1 {tap xbody1a xbody1b ms1}}
        {nwell vr2 {tap xhpp xdrvg3 xhpclamp xclamphi}}
        {pwell pw3 {ms3 xbody3a xbody3b tap}}
        {nwell vr2 {tap}}
        {pwell vr1 {xhpn xdrvg1n tap}}
    }
    set lower1_first [expr {$dnw_y0 + 2.4}]
    set base1 [expr {$lower1_first + 0.7 * ([channel_size $row1_groups] - 1) + 1.3}]
    lassign [mos_row [expr {$dnw_x0 + 2.6}] $base1 $row1_groups 2.2 row1_lower row1_upper] \
        row1_extents row1_top
    dict set jumpers vr2 [dict get $mos xhpclamp gate_x]
    set upper1_first [expr {$row1_top + 1.0}]
    set upper1_last [route row1_upper $upper1_first 0.7]
    route row1_lower $lower1_first 0.7
    jumper vr2 row1_lower row1_upper
    set dnw_x1 [expr {[lindex $row1_extents end 3] + 2.6}]
    set dnw_y1 [expr {$upper1_last + 2.0}]

    # Deep n-well, its n-well ring with a tap, and the wells inside
    rect dnwell $dnw_x0 $dnw_y0 $dnw_x1 $dnw_y1
    rect pwell [expr {$dnw_x0 + 1.5}] [expr {$dnw_y0 + 1.5}] [expr {$dnw_x1 - 1.5}] [expr {$dnw_y1 - 1.5}]
    foreach {x0 y0 x1 y1} [list \
        [expr {$dnw_x0 - 0.5}] [expr {$dnw_y0 - 0.5}] [expr {$dnw_x1 + 0.5}] [expr {$dnw_y0 + 1.5}] \
        [expr {$dnw_x0 - 0.5}] [expr {$dnw_y1 - 1.5}] [expr {$dnw_x1 + 0.5}] [expr {$dnw_y1 + 0.5}] \
        [expr {$dnw_x0 - 0.5}] [expr {$dnw_y0 - 0.5}] [expr {$dnw_x0 + 1.5}] [expr {$dnw_y1 + 0.5}] \
        [expr {$dnw_x1 - 1.5}] [expr {$dnw_y0 - 0.5}] [expr {$dnw_x1 + 0.5}] [expr {$dnw_y1 + 0.5}]] {
        rect nwell $x0 $y0 $x1 $y1
    }
    set ring_y0 [expr {$dnw_y0 + 0.5}]
    set ring_y1 [expr {$dnw_y1 - 0.5}]
    set ring_x0 [expr {$dnw_x0 + 0.5}]
    set ring_x1 [expr {$dnw_x1 - 0.5}]
    tap_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1 mvnsd mvnsc
    foreach extent $row1_extents {
        lassign $extent well net x0 x1
        if {$well eq "nwell"} {
            rect nwell [expr {$x0 - 1.1}] [expr {$dnw_y0 + 1.0}] [expr {$x1 + 1.1}] [expr {$dnw_y1 - 1.0}]
        }
    }

    # Tie the ring to the vr2 track
    set vr2_y [dict get $tracks row1_lower vr2]
    hwire m2 $vr2_y $ring_x1 [expr {[dict get $jumpers vr2] + 0.2}] 0.38
    via $ring_x1 $vr2_y m1 m2
    puts "stack_short: row 1 placed in its deep n-well"

    # Row 2: n-wells off the deep n-well, each at its own net, and the
    # substrate pull-down
    # xg2up is 20 um long, so its well has a tap at each end to keep every
    # p-diffusion within 15 um of one (LU.3).
    set lower2_first [expr {$dnw_y1 + 1.0}]
    set row2_groups {
        {nwell n1 {ms2 tap}}
        {nwell g3 {xclamplo tap}}
        {nwell vr1 {tap xg2up xg2level xkeepwell7 tap}}
        {nwell gs {xdrvg1p tap}}
        {nwell kw1 {xkeepwell1 tap}}
        {nwell kw2 {xkeepwell2 tap}}
        {nwell kw3 {xkeepwell3 tap}}
        {nwell kw4 {xkeepwell4 tap}}
        {nwell kw5 {xkeepwell5 tap}}
        {nwell kw6 {xkeepwell6 tap}}
        {psub vss {xg2down tap}}
    }
    set base2 [expr {max($lower2_first + 0.7 * ([channel_size $row2_groups] - 1) + 1.3, $dnw_y1 + 4.5 + 0.7)}]
    lassign [mos_row [expr {$left + 3.0}] $base2 $row2_groups 3.4 row2_lower row2_upper] \
        row2_extents row2_top
    foreach net {kw1 kw2 kw3 kw4 kw5 kw6} device {xkeepwell2 xkeepwell3 xkeepwell4 xkeepwell5 xkeepwell6 xkeepwell7} {
        dict set jumpers $net [dict get $mos $device gate_x]
    }
    set upper2_first [expr {$row2_top + 1.0}]
    set upper2_last [route row2_upper $upper2_first 0.7]
    route row2_lower $lower2_first 0.7
    foreach net {kw1 kw2 kw3 kw4 kw5 kw6} {
        jumper $net row2_lower row2_upper
    }
    foreach extent $row2_extents {
        lassign $extent well net x0 x1 y1
        if {$well eq "nwell"} {
            rect nwell [expr {$x0 - 0.6}] [expr {$base2 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
        }
    }
    set row2_right [lindex $row2_extents end 3]
    puts "stack_short: row 2 placed"

    # Capacitors above row 2, their terminals dropped to a channel below them
    set cap_channel_first [expr {$upper2_last + 1.5}]
    set cap_channel_count 7
    set cap_bottom [expr {$cap_channel_first + 0.7 * ($cap_channel_count - 1) + 3.0}]

    # Coupling and hold units in common centroid: c for xcouple, h for xhold
    # Rows run bottom up. Between two rows, one gap carries the we top-plate
    # line (m4), the g3 line (m3 and m4) and the hp bottom-plate line (m3),
    # in that order upwards: a coupling unit reaches up to the first two,
    # a hold unit down to the last two.
    set pattern {
        {c h h c h h c}
        {h c h h h c h}
        {c h h c h h c}
        {h c h h h c h}
        {c h h c h h c}
    }
    set unit [dict get $cells cap/unit]
    lassign [dict get $unit capm] mx0 my0 mx1 my1
    lassign [dict get $unit plate] px0 py0 px1 py1
    lassign [dict get $unit box] bx0 by0 bx1 by1
    set pitch_x [expr {($bx1 - $mx0) + 1.34 + 0.01}]
    set pitch_y [expr {($my1 - $my0) + 3.98}]
    set array_x [expr {$left + 3.0 - $bx0}]
    set array_y [expr {$cap_bottom - $my0 + 3.98}]
    set we_line 0.725
    set g3_line 1.565
    set hp_line 2.415
    set counts {c 0 h 0}
    set rows [llength $pattern]
    set columns [llength [lindex $pattern 0]]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set kind [lindex $pattern $row $column]
            dict incr counts $kind
            set x [expr {$array_x + $column * $pitch_x}]
            set y [expr {$array_y + $row * $pitch_y}]
            place cap/unit cap_${row}_$column $x $y
            set centre [expr {$x + ($mx0 + $mx1) / 2.0}]
            if {$kind eq "c"} {
                set gap [expr {$y + $my1}]
                rect m4 [expr {$centre - 1.5}] [expr {$y + $py1 - 0.3}] [expr {$centre - 0.5}] [expr {$gap + $we_line}]
                rect m3 [expr {$centre + 0.5}] [expr {$y + $my1}] [expr {$centre + 1.5}] [expr {$gap + $g3_line}]
            } else {
                set gap [expr {$y + $my0 - 3.98}]
                rect m4 [expr {$centre - 1.5}] [expr {$gap + $g3_line}] [expr {$centre - 0.5}] [expr {$y + $py0 + 0.3}]
                rect m3 [expr {$centre + 0.5}] [expr {$gap + $hp_line}] [expr {$centre + 1.5}] [expr {$y + $my0}]
            }
        }
    }
    if {[dict get $counts c] != 13 || [dict get $counts h] != 22} {
        error "the capacitor pattern holds [dict get $counts c] coupling and [dict get $counts h] hold units"
    }

    # Lines in every gap, joined at the sides: g3 on the left, we and hp on
    # the right
    set array_left [expr {$array_x + $bx0}]
    set array_right [expr {$array_x + ($columns - 1) * $pitch_x + $bx1}]
    set g3_bar [expr {$array_left - 1.45}]
    set hp_bar [expr {$array_right + 0.7}]
    set we_bar [expr {$array_right + 1.7}]
    set gap_bottom [expr {$array_y + $my0 - 3.98}]
    set gap_top [expr {$array_y + ($rows - 1) * $pitch_y + $my1}]
    for {set gap 0} {$gap <= $rows} {incr gap} {
        set y [expr {$gap_bottom + $gap * $pitch_y}]
        hwire m4 [expr {$y + $we_line}] [expr {$array_left + 0.5}] [expr {$we_bar + 0.25}] 0.35
        hwire m4 [expr {$y + $g3_line}] [expr {$g3_bar - 0.25}] [expr {$array_right - 0.5}] 0.45
        hwire m3 [expr {$y + $g3_line}] [expr {$g3_bar - 0.25}] [expr {$array_right - 0.5}] 0.45
        foreach x [list $g3_bar [expr {$array_left + 10}] [expr {$array_right - 10}]] {
            pad via3 $x [expr {$y + $g3_line}] 0.16
        }
        hwire m3 [expr {$y + $hp_line}] [expr {$array_left + 0.5}] [expr {$hp_bar + 0.25}] 0.45
    }
    vwire m4 $g3_bar [expr {$gap_bottom + $g3_line}] [expr {$gap_top + $g3_line + 0.25}] 0.5
    vwire m3 $g3_bar [expr {$gap_bottom + $g3_line}] [expr {$gap_top + $g3_line + 0.25}] 0.5
    vwire m3 $hp_bar [expr {$gap_bottom + $hp_line}] [expr {$gap_top + $hp_line + 0.25}] 0.5
    vwire m4 $we_bar [expr {$gap_bottom + $we_line}] [expr {$gap_top + $we_line + 0.2}] 0.5
    terminal caps g3 $g3_bar [expr {$gap_bottom + $g3_line}] m4
    terminal caps hp $hp_bar [expr {$gap_bottom + $hp_line}] m3
    terminal caps we $we_bar [expr {$gap_bottom + $we_line}] m4
    puts "stack_short: 13 coupling and 22 hold units placed in common centroid"

    # Gate capacitors of ms2 and the charge return pair, beside the array
    set caps_right [capacitor_row [expr {$we_bar + 3.0}] $cap_bottom caps below {
        kick xg2kick g2 gsb
        hold xg2hold g2 vr1
        comp xcompwe we cm
        comp xcompgs cm gsb
    }]
    # The top also leaves room for xjcm (15 um) above the gate capacitors.
    set caps_top [expr {max($gap_top + 3.5, $cap_bottom + 19 + 1.6 + 15 + 1.5)}]
    if {[route caps $cap_channel_first 0.7] > $cap_bottom - 3.0} {
        error "the capacitor channel holds more than $cap_channel_count nets"
    }
    puts "stack_short: capacitors placed"

    # Resistor snakes above the capacitors, in the order
    # rcmwe, rcmgs, rcmgs, rcmwe, rwe, rret, rwe
    # Each resistor of a pair sits symmetric about its pair's centre.
    set snake [dict get $cells snake]
    lassign [dict get $snake box] sx0 sy0 sx1 sy1
    set res_channel_first [expr {$caps_top + 1.5}]
    set res_channel_count 8
    set res_bottom [expr {$res_channel_first + 0.7 * ($res_channel_count - 1) + 1.5}]
    set snake_pitch [expr {$strips * 0.83}]
    set x [expr {$left + 3.0 - $sx0}]
    foreach {name first second} {
        rcmwe_a we cm_we
        rcmgs_a cm cm_gs
        rcmgs_b cm_gs gsb
        rcmwe_b cm_we cm
        rwe_a we we_g3
        rret g3 vret
        rwe_b we_g3 g3
    } {
        set oy [expr {$res_bottom - $sy0}]
        place snake $name $x $oy
        foreach end [dict get $snake ends] net [list $first $second] {
            lassign $end ex0 ey0 ex1 ey1
            set ex [expr {$x + ($ex0 + $ex1) / 2.0}]
            set ey [expr {$oy + $ey0 - 0.35}]
            rect li [expr {$x + $ex0}] [expr {$ey - 0.2}] [expr {$x + $ex1}] [expr {$oy + $ey0 + 0.1}]
            pad mcon $ex $ey 0.085
            rect m1 [expr {$ex - 0.145}] [expr {$ey - 0.2}] [expr {$ex + 0.145}] [expr {$ey + 0.2}]
            terminal resistors $net $ex $ey m1
        }
        set x [expr {$x + $snake_pitch}]
    }
    set res_right [expr {$x - $snake_pitch + $sx1}]
    set res_top [expr {$res_bottom + $sy1 - $sy0}]

    # Joint and trim capacitors above the gate capacitors, wired up to the
    # resistor channel
    set joints_right [capacitor_row [expr {$we_bar + 3.0}] [expr {$caps_top - 1.5}] resistors above {
        joint_cm xjcm cm_we we
        joint_we xjwe we_g3 we
        trim xtrim we g3
    }]

    if {[route resistors $res_channel_first 0.7] > $res_bottom - 1.5} {
        error "the resistor channel holds more than $res_channel_count nets"
    }
    puts "stack_short: resistors placed"

    # Guard ring of substrate taps to vss around the block
    set right [expr {max($dnw_x1 + 0.5, $row2_right + 0.6, $caps_right, $joints_right, $res_right) + 2.0}]
    set bottom -1.0
    set ring_top [expr {$res_top + 2.0}]
    tap_ring $ring_left $bottom $right $ring_top mvpsd mvpsc
    set vss_x [dict get $buses vss]
    via $vss_x $bottom m1 m2
    via $vss_x $bottom m2 m3

    # Buses from the bottom of the ring to the highest track that they serve
    dict for {net ys} $bus_reach {
        set x [dict get $buses $net]
        vwire m3 $x [expr {$bottom - 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}] 0.6
    }

    # Ports: buses, local tracks, and vh on a piece of its own
    foreach net {vret we gs gsb vr1 vss n1 g3} {
        set x [dict get $buses $net]
        pin $net m3 [expr {$x - 0.3}] [expr {$bottom + 0.5}] [expr {$x + 0.3}] [expr {$bottom + 1.0}]
    }
    foreach {net channel} {short_on row2_upper vr2 row1_lower pw1 row1_lower pw3 row1_lower
                           kw1 row2_lower kw2 row2_lower kw3 row2_lower kw4 row2_lower
                           kw5 row2_lower kw6 row2_lower} {
        set y [dict get $tracks $channel $net]
        set x {}
        if {[dict exists $jumpers $net]} {
            set x [dict get $jumpers $net]
        } else {
            foreach end [dict get $channels $channel] {
                if {[lindex $end 0] eq $net} {
                    set x [lindex $end 1]
                    break
                }
            }
        }
        pin $net m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect m2 [expr {$right - 3.0}] [expr {$ring_top - 2.0}] [expr {$right - 2.0}] [expr {$ring_top - 1.0}]
    pin vh m2 [expr {$right - 3.0}] [expr {$ring_top - 2.0}] [expr {$right - 2.0}] [expr {$ring_top - 1.0}]

    # Write a flat copy
    # Magic derives the thick-oxide layer cell by cell, so siblings closer than
    # its spacing rule keep separate HVI shapes. A flat copy merges them.
    cellname rename $top ${top}_placed
    flatten $top
    load $top
    label_pins $ports
    puts "stack_short: [llength $pins] ports labelled"
    file mkdir [file dirname $gds]
    gds write $gds
    if {[feedback count] > 0} {
        error "[feedback count] problems while writing $gds"
    }
    puts "stack_short: wrote $gds"

    # Check the written cell with Magic's full rules
    # The check must follow gds write. After it Magic writes no URPM, and the
    # poly resistors come back as generic poly.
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
        puts "stack_short: [llength $boxes] of '$why', first at $first um"
    }
    lassign [box values] x0 y0 x1 y1
    puts [format "stack_short: %d DRC errors, %.2f by %.2f um" $errors [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}]]
    if {$errors > 0} {
        error "$errors DRC errors"
    }
} message]} {
    puts stderr "stack_short: $message"
    exit 1
}
quit -noprompt
