# DAC array layout

source [file join [file dirname [info script]] lib draw.tcl]

set cell dac_array
set gds build/layout/dac_array.gds

# Draw a device from the kit's generator and record where its terminals are
# Every generated cell is centred on its origin, with one contact column on
# each side of the gate and metal 1 already over the contacts.
proc device {name model args} {
    global top devices
    set made [magic::gencell_makecell sky130::$model {*}$args]
    load $made
    units microns
    select top cell
    lassign [select bbox] x0 y0 x1 y1
    set contacts {ndiffc pdiffc mvndiffc mvpdiffc}
    set left  [find $contacts $x0 $y0 0 $y1]
    set right [find $contacts 0 $y0 $x1 $y1]
    set gate  [find polycont $x0 $y0 $x1 $y1]
    units internal
    if {$left eq {} || $right eq {} || $gate eq {}} {
        error "generated $model ($args) has no source, drain or gate contact"
    }
    dict set devices $name [dict create cell $made box [list $x0 $y0 $x1 $y1] \
        left $left right $right gate $gate]
    load $top
    box values 0 0 0 0
}

# Draw a MIM capacitor from the kit's generator and record its outline and
# its top plate
# The generator puts the bottom plate's via column on the right, outside the
# cell's FIXED_BBOX, but the lower left corner of both boxes is the same.
proc capacitor {name args} {
    global top devices
    set made [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$args]
    load $made
    units microns
    select top cell
    lassign [select bbox] x0 y0 x1 y1
    set plate [find capm $x0 $y0 $x1 $y1]
    units internal
    if {$plate eq {}} {
        error "generated capacitor ($args) has no top plate"
    }
    dict set devices $name [dict create cell $made box [list $x0 $y0 $x1 $y1] plate $plate]
    load $top
    box values 0 0 0 0
}

# Side of a device's outline or one of its contacts, for a device placed at (x, y)
proc edge {name part side x y} {
    global devices
    lassign [dict get $devices $name $part] x0 y0 x1 y1
    switch $side {
        left   {return [expr {$x + $x0}]}
        right  {return [expr {$x + $x1}]}
        bottom {return [expr {$y + $y0}]}
        top    {return [expr {$y + $y1}]}
        x      {return [expr {$x + ($x0 + $x1) / 2.0}]}
        y      {return [expr {$y + ($y0 + $y1) / 2.0}]}
    }
    error "no side $side"
}

# Bottom of a row of the five bit devices hung from one top edge
proc row_bottom {prefix top} {
    set bottom $top
    foreach bit {0 1 2 3 4} {
        set height [expr {[edge $prefix$bit box top 0 0] - [edge $prefix$bit box bottom 0 0]}]
        set bottom [expr {min($bottom, $top - $height)}]
    }
    return $bottom
}

# Place a device with its origin at (x, y)
proc place {name instance x y} {
    global devices
    lassign [dict get $devices $name box] x0 y0 x1 y1
    box position [u [expr {$x + $x0}]] [u [expr {$y + $y0}]]
    getcell [dict get $devices $name cell]
    identify $instance
    if {[instance list exists $instance] eq ""} {
        error "instance $instance was not placed"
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

# Tap strip along x, with its li tied to a metal 1 rail over it
proc tap {x0 x1 y diff contact surround} {
    set length [expr {$x1 - $x0}]
    box position [u [expr {($x0 + $x1) / 2.0}]] [u $y]
    box size 0 0
    sky130::draw_contact $length 0 $surround 0.08 0.17 $diff $contact li horz
    for {set x [expr {$x0 + 0.3}]} {$x < $x1 - 0.2} {set x [expr {$x + 0.6}]} {
        pad mcon $x $y 0.085
    }
    wire m1 0.3 $x0 $y $x1 $y
}

# Draw a port's metal now and keep its label for the flat cell
proc pin {name index layer x0 y0 x1 y1} {
    global pins
    rect $layer $x0 $y0 $x1 $y1
    lappend pins [list $name $index $layer $x0 $y0 $x1 $y1]
}

# Keep the schematic's name of an inner net for the flat cell
proc name_net {name layer x0 y0 x1 y1} {
    global pins
    lappend pins [list $name 0 $layer $x0 $y0 $x1 $y1]
}

# Label every kept port and net on its metal, ports in port order
proc label_pins {} {
    global pins
    foreach pin [lsort -integer -index 1 $pins] {
        lassign $pin name index layer x0 y0 x1 y1
        box values [u $x0] [u $y0] [u $x1] [u $y1]
        label $name c $layer
        if {$index > 0} {
            port make $index
        }
    }
}

if {[catch {

    drc off
    set top $cell
    load $top
    box values 0 0 0 0
    set devices [dict create]
    set pins {}

    # Generate the devices
    # Unit sinks carry their gate contact below and cascodes above, so that
    # each row of slots has one gate line along each edge.
    device unit sky130_fd_pr__nfet_g5v0d10v5 w 4 l 3 nf 1 guard 0 topc 0 botc 1
    device cascode sky130_fd_pr__nfet_g5v0d10v5 w 4 l 1.2 nf 1 guard 0 topc 1 botc 0
    set weights {1 2 4 8 16}
    set driver_n {0.5 0.5 1 2 4}
    set driver_p {1 1 2 4 8}
    device invn sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1
    device invp sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
    capacitor large w 2 l 9.3
    capacitor small w 2 l 4.5
    for {set bit 0} {$bit < 5} {incr bit} {
        device steer$bit sky130_fd_pr__nfet_01v8 w [lindex $weights $bit] l 0.15 nf 1 guard 0 topc 0 botc 1
        device driven$bit sky130_fd_pr__nfet_01v8 w [lindex $driver_n $bit] l 0.15 nf 1 guard 0 topc 0 botc 1
        device drivep$bit sky130_fd_pr__pfet_01v8 w [lindex $driver_p $bit] l 0.15 nf 1 guard 0 topc 1 botc 0
    }
    puts "dac_array: devices generated"

    # Slot geometry: the cascode sits above its unit with its source column
    # over the unit's drain column
    set cascode_dx [expr {[edge unit right x 0 0] - [edge cascode left x 0 0]}]
    set cascode_dy [expr {[edge unit box top 0 0] - [edge cascode box bottom 0 0] + 0.5}]
    set pitch_x [expr {[edge cascode box right $cascode_dx 0] - [edge unit box left 0 0] + 1.1}]
    set pitch_y [expr {$cascode_dy + [edge unit box top 0 0] - [edge unit box bottom 0 0] + 2.2}]

    # Common-centroid pattern of the 4 x 8 core, bit index or D for a dummy,
    # bottom row first. Every bit but bit 0 is point-symmetric about the
    # centre, and bit 0 sits next to it.
    set pattern {
        {3 4 3 4 3 4 3 4}
        {4 2 4 D 1 4 2 4}
        {4 2 4 1 0 4 2 4}
        {4 3 4 3 4 3 4 3}
    }
    set columns 10
    set rows 6

    # Track offsets from a slot's origin: vss across the units, bits across
    # the cascodes
    set vss_dy [edge unit left y 0 0]
    set bit_y0 [edge cascode left y 0 $cascode_dy]
    foreach bit {0 1 2 3 4} {
        dict set bit_dy $bit [expr {$bit_y0 + 0.6 * ($bit - 2)}]
    }
    set vbn_dy [edge unit gate y 0 0]
    set vbc_dy [edge cascode gate y 0 $cascode_dy]

    # Place the slots
    set units 0
    set dummies 0
    foreach bit {0 1 2 3 4} {
        dict set next_tail $bit [expr {1 << $bit}]
    }
    set row_bits [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        set yc [expr {$y + $cascode_dy}]
        dict set row_bits $row {}
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch_x}]
            set xc [expr {$x + $cascode_dx}]
            if {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1} {
                set role D
            } else {
                set role [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]
            }
            place unit unit_${row}_$column $x $y
            place cascode cascode_${row}_$column $xc $yc
            set jumper [list [expr {[edge unit right x $x $y] - 0.115}] [edge unit right top $x $y] \
                [expr {[edge unit right x $x $y] + 0.115}] [edge cascode left bottom $xc $yc]]
            rect m1 {*}$jumper

            # Unit source to the vss track
            via [edge unit left x $x $y] [expr {$y + $vss_dy}] m1 m2

            if {$role eq "D"} {
                incr dummies

                # Tie a dummy's gates, tail and drain to vss
                set gx [edge unit gate left $x $y]
                rect m1 [expr {[edge unit left left $x $y] - 0.03}] [edge unit gate bottom $x $y] \
                    [expr {$gx + 0.2}] [expr {[edge unit left bottom $x $y] + 0.3}]
                via [edge unit right x $x $y] [expr {$y + $vss_dy}] m1 m2
                set gx [edge cascode gate left $xc $yc]
                rect m1 [expr {[edge cascode left left $xc $yc] - 0.03}] [expr {[edge cascode left top $xc $yc] - 0.3}] \
                    [expr {[edge cascode right right $xc $yc] + 0.03}] [edge cascode gate top $xc $yc]
            } else {
                incr units
                dict lappend row_bits $row $role

                # Name the tail as the schematic does, numbered within each bit
                name_net tail[dict get $next_tail $role] m1 {*}$jumper
                dict incr next_tail $role
                via [edge cascode right x $xc $yc] [expr {$y + [dict get $bit_dy $role]}] m1 m2
                via [edge unit gate x $x $y] [expr {$y + $vbn_dy}] m1 m2
                via [edge cascode gate x $xc $yc] [expr {$y + $vbc_dy}] m1 m2
            }
        }
    }
    puts "dac_array: $units units and $dummies dummy slots placed"
    if {$units != 31} {
        error "$units units placed, not 31"
    }

    # Array outline and its guard ring
    set array_x0 [edge unit box left 0 0]
    set array_x1 [edge cascode box right [expr {($columns - 1) * $pitch_x + $cascode_dx}] 0]
    set array_y0 [edge unit box bottom 0 0]
    set array_y1 [edge cascode box top 0 [expr {($rows - 1) * $pitch_y + $cascode_dy}]]
    set ring_x0 [expr {$array_x0 - 1.6}]
    set ring_x1 [expr {$array_x1 + 1.6}]
    set ring_y0 [expr {$array_y0 - 1.6}]
    set ring_y1 [expr {$array_y1 + 1.6}]
    ring $ring_x0 $ring_y0 $ring_x1 $ring_y1 mvpsd mvpsc psub

    # Tap strips between rows keep every device within 15 um of a substrate tap
    set strip_dy [expr {[edge cascode box top 0 $cascode_dy] + 1.1}]
    for {set row 0} {$row < $rows - 1} {incr row} {
        tap $ring_x0 $ring_x1 [expr {$row * $pitch_y + $strip_dy}] mvpsd mvpsc 0.06
    }

    # Tracks along every row, vss tied to the ring at both ends
    set gate_x0 [expr {$ring_x0 - 3.0}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        wire m2 0.3 $ring_x0 [expr {$y + $vss_dy}] $ring_x1 [expr {$y + $vss_dy}]
        via $ring_x0 [expr {$y + $vss_dy}] li m2
        via $ring_x1 [expr {$y + $vss_dy}] li m2
        foreach bit [lsort -unique [dict get $row_bits $row]] {
            set ty [expr {$y + [dict get $bit_dy $bit]}]
            wire m2 0.3 $ring_x0 $ty $ring_x1 $ty
        }
        if {$row > 0 && $row < $rows - 1} {
            wire m2 0.3 $gate_x0 [expr {$y + $vbn_dy}] [expr {$array_x1 - $pitch_x}] [expr {$y + $vbn_dy}]
            wire m2 0.3 [expr {$gate_x0 + 1.0}] [expr {$y + $vbc_dy}] [expr {$array_x1 - $pitch_x}] [expr {$y + $vbc_dy}]
            via $gate_x0 [expr {$y + $vbn_dy}] m2 m3
            via [expr {$gate_x0 + 1.0}] [expr {$y + $vbc_dy}] m2 m3
        }
    }
    puts "dac_array: array routed"

    # Steering and drivers below the array, one column a bit, each under the
    # m3 line that brings its bit down
    set column_pitch 10.2
    set lv_x0 [expr {($ring_x0 + $ring_x1) / 2.0 - 2.0 * $column_pitch}]
    set lv_top [expr {$ring_y0 - 2.2}]
    set bit_y [expr {$lv_top - 0.9}]
    set vdd_y [expr {$bit_y - 0.7}]
    set sum_y [expr {$vdd_y - 0.6}]
    set steer_top [expr {$sum_y - 0.5}]

    # Lowest steering device, lowest driver nfet and lowest driver pfet
    set steer_bottom [row_bottom steer $steer_top]
    set vss_rail [expr {$steer_bottom - 0.8}]
    set driven_top [expr {$vss_rail - 0.8}]
    set driven_bottom [row_bottom driven $driven_top]
    set drivep_top [expr {$driven_bottom - 1.6}]
    set drivep_bottom [row_bottom drivep $drivep_top]
    set vdd_rail [expr {$drivep_bottom - 0.7}]
    set lv_bottom [expr {$vdd_rail - 0.9}]
    set input_y [expr {$drivep_top + 0.5}]
    set jog_y [expr {$drivep_top + 1.1}]
    set lv_left [expr {$lv_x0 - 4.5}]
    set lv_right [expr {$lv_x0 + 4 * $column_pitch + 3.5}]
    set vdd_x [expr {$lv_right - 1.5}]
    set cap_bottom [expr {$vss_rail + 1.5}]

    # Hold capacitors of dn and dp, by bit
    set capacitors {0 {large large} 1 {large large} 2 {small small} 3 {small none} 4 {none none}}

    for {set bit 0} {$bit < 5} {incr bit} {
        set cx [expr {$lv_x0 + $bit * $column_pitch}]

        # Dump switch on the left, sum switch on the right, sources facing
        set xd [expr {$cx - 0.6}]
        set xs [expr {$cx + 0.6}]
        set ys [expr {$steer_top - [edge steer$bit box top 0 0]}]
        place steer$bit dump$bit $xd $ys
        place steer$bit sum$bit $xs $ys

        # Bit node from both sources up to the m3 line
        set jumper_top [edge steer$bit right top $xd $ys]
        rect m1 [expr {[edge steer$bit right x $xd $ys] - 0.115}] [expr {$jumper_top - 0.3}] \
            [expr {[edge steer$bit left x $xs $ys] + 0.115}] $jumper_top
        wire m1 0.23 $cx [expr {$jumper_top - 0.15}] $cx $bit_y
        via $cx $bit_y m1 m3
        set top_row -1
        for {set row 0} {$row < $rows} {incr row} {
            if {$bit in [dict get $row_bits $row]} {
                set ty [expr {$row * $pitch_y + [dict get $bit_dy $bit]}]
                via $cx $ty m2 m3
                set top_row $ty
            }
        }
        wire m3 0.4 $cx $bit_y $cx $top_row
        name_net bit$bit m3 [expr {$cx - 0.2}] [expr {$bit_y + 0.3}] [expr {$cx + 0.2}] [expr {$bit_y + 0.6}]

        # Dump drain to the vdd line, sum drain to the sum line
        set x [edge steer$bit left x $xd $ys]
        wire m1 0.23 $x [edge steer$bit left top $xd $ys] $x $vdd_y
        via $x $vdd_y m1 m2
        set x [edge steer$bit right x $xs $ys]
        wire m1 0.23 $x [edge steer$bit right top $xs $ys] $x $sum_y
        via $x $sum_y m1 m2

        # Inverter then buffer, each an nfet over a pfet with their gates facing
        # The inverter is the kit's smallest, so that dn moves slowly enough for
        # the buffer to follow without pushing dp past the rails.
        set xi [expr {$cx - 0.55}]
        set xb [expr {$cx + 0.55}]
        set stages [list \
            inv invn invp $xi [expr {$driven_top - [edge invn box top 0 0]}] \
                [expr {$drivep_top - [edge invp box top 0 0]}] \
            buf driven$bit drivep$bit $xb [expr {$driven_top - [edge driven$bit box top 0 0]}] \
                [expr {$drivep_top - [edge drivep$bit box top 0 0]}]]
        foreach {stage nfet pfet xg yn yp} $stages {
            place $nfet ${stage}n$bit $xg $yn
            place $pfet ${stage}p$bit $xg $yp
            dict set at $stage [list $nfet $pfet $xg $yn $yp]

            # Gates joined across the gap
            set gx [edge $nfet gate x $xg $yn]
            rect m1 [expr {$gx - 0.085}] [edge $pfet gate y $xg $yp] \
                [expr {$gx + 0.085}] [edge $nfet gate y $xg $yn]

            # Sources to the rails
            set x [edge $nfet left x $xg $yn]
            wire m1 0.23 $x [edge $nfet left y $xg $yn] $x $vss_rail
            set x [edge $pfet left x $xg $yp]
            wire m1 0.23 $x [edge $pfet left y $xg $yp] $x $vdd_rail
        }
        lassign [dict get $at inv] nfet pfet xg yn yp
        lassign [dict get $at buf] buffer_n buffer_p xg_buffer yn_buffer yp_buffer

        # Input from its port below into the inverter's gate
        set input_x [expr {$cx - 1.55}]
        wire m1 0.3 $input_x $input_y [edge $nfet gate x $xg $yn] $input_y
        via $input_x $input_y m1 m2
        wire m2 0.3 $input_x $input_y $input_x [expr {$lv_bottom - 1.2}]
        pin d$bit [expr {$bit + 2}] m2 [expr {$input_x - 0.15}] [expr {$lv_bottom - 1.4}] \
            [expr {$input_x + 0.15}] [expr {$lv_bottom - 0.9}]

        # Inverter output: both drains, the buffer's gate and the dump gate
        set x [edge $nfet right x $xg $yn]
        set dn_x $x
        set yd [edge steer$bit gate y $xd $ys]
        via $x [edge $nfet right y $xg $yn] m1 m2
        via $x [edge $pfet right y $xg $yp] m1 m2
        wire m2 0.3 $x [edge $pfet right y $xg $yp] $x $yd
        wire m2 0.3 $x $yd [edge steer$bit gate x $xd $ys] $yd
        via [edge steer$bit gate x $xd $ys] $yd m1 m2 flat
        wire m2 0.3 $x $jog_y [edge $buffer_n gate x $xg_buffer $yn_buffer] $jog_y
        name_net dn$bit m2 [expr {$x - 0.15}] [expr {$jog_y - 0.15}] [expr {$x + 0.15}] [expr {$jog_y + 0.15}]
        via [edge $buffer_n gate x $xg_buffer $yn_buffer] $jog_y m1 m2

        # Buffer output: both drains and the sum gate, beside the buffer
        set x [edge $buffer_n right x $xg_buffer $yn_buffer]
        set side [expr {$cx + 1.3}]
        set yd [edge steer$bit gate y $xs $ys]
        foreach {name y} [list $buffer_n $yn_buffer $buffer_p $yp_buffer] {
            set yc [edge $name right y $xg_buffer $y]
            via $x $yc m1 m2
            wire m2 0.3 $x $yc $side $yc
        }
        wire m2 0.3 $side [edge $buffer_p right y $xg_buffer $yp_buffer] $side $yd
        name_net dp$bit m2 [expr {$side - 0.15}] [expr {$jog_y - 0.15}] [expr {$side + 0.15}] [expr {$jog_y + 0.15}]
        wire m2 0.3 $side $yd [edge steer$bit gate x $xs $ys] $yd
        via [edge steer$bit gate x $xs $ys] $yd m1 m2 flat

        # Hold capacitors under the steering pair, dn's on the left and dp's on
        # the right, each over its own net's line
        # Every top plate stays 1.34 um from any other net's metal 3 (capm.11).
        # A bottom plate takes its net through a tab below it, and each top
        # plate goes down to the vss rail through its own via stack.
        lassign [dict get $capacitors $bit] dn_size dp_size
        foreach {net size line_x} [list dn $dn_size $dn_x dp $dp_size $side] {
            if {$size eq "none"} {
                continue
            }
            set width [expr {[edge $size box right 0 0] - [edge $size box left 0 0]}]
            if {$net eq "dn"} {
                set x0 [expr {$cx - 0.05 - $width}]
            } else {
                set x0 [expr {$cx + 1.2}]
            }
            set xc [expr {$x0 - [edge $size box left 0 0]}]
            set yc [expr {$cap_bottom - [edge $size box bottom 0 0]}]
            place $size c$net$bit $xc $yc
            rect m3 [expr {$line_x - 0.25}] [expr {$cap_bottom - 0.55}] [expr {$line_x + 0.25}] [expr {$cap_bottom + 0.1}]
            via $line_x [expr {$cap_bottom - 0.25}] m2 m3
            if {$net eq "dn"} {
                set strap_x [expr {[edge $size plate left $xc $yc] + 0.5}]
            } else {
                set strap_x [expr {[edge $size plate right $xc $yc] - 0.5}]
            }
            via $strap_x $vss_rail m1 m4
            wire m4 0.4 $strap_x $vss_rail $strap_x [edge $size plate y $xc $yc]
        }
    }

    # Rails, taps and the well of the drivers
    ring $lv_left $lv_bottom $lv_right $lv_top psd psc psub
    tap $lv_left $lv_right $vss_rail psd psc 0.12
    tap [expr {$lv_x0 - 1.4}] [expr {$vdd_x + 0.2}] $vdd_rail nsd nsc 0.12
    rect nwell [expr {$lv_x0 - 1.8}] [expr {$vdd_rail - 0.5}] [expr {$vdd_x + 0.6}] [expr {$drivep_top + 0.2}]
    wire m2 0.3 [expr {$lv_left - 1.0}] $sum_y [expr {$lv_x0 + 4 * $column_pitch + 1.2}] $sum_y
    wire m2 0.3 [expr {$lv_x0 - 1.2}] $vdd_y $vdd_x $vdd_y
    via $vdd_x $vdd_rail m1 m2
    wire m2 0.3 $vdd_x $vdd_rail $vdd_x $vdd_y

    # Tie the two rings together at the left
    rect li [expr {$lv_left - 0.15}] $lv_top [expr {$lv_left + 0.15}] $ring_y0
    puts "dac_array: steering and drivers routed"

    # Ports on metal
    pin sum 1 m2 [expr {$lv_left - 1.15}] [expr {$sum_y - 0.15}] [expr {$lv_left - 0.65}] [expr {$sum_y + 0.15}]
    set gate_y0 [expr {$pitch_y + $vbn_dy}]
    set gate_y1 [expr {($rows - 2) * $pitch_y + $vbc_dy}]
    wire m3 0.4 $gate_x0 $gate_y0 $gate_x0 [expr {$gate_y1 - $vbc_dy + $vbn_dy}]
    wire m3 0.4 [expr {$gate_x0 + 1.0}] [expr {$gate_y0 - $vbn_dy + $vbc_dy}] [expr {$gate_x0 + 1.0}] $gate_y1
    pin vbn 7 m3 [expr {$gate_x0 - 0.2}] $gate_y0 [expr {$gate_x0 + 0.2}] [expr {$gate_y0 + 0.5}]
    pin vbc 8 m3 [expr {$gate_x0 + 0.8}] [expr {$gate_y1 - 0.5}] [expr {$gate_x0 + 1.2}] $gate_y1
    pin vdd 9 m2 [expr {$vdd_x - 0.15}] [expr {$vdd_rail + 0.5}] [expr {$vdd_x + 0.15}] [expr {$vdd_rail + 1.0}]
    pin vss 10 m2 [expr {$ring_x0 + 0.5}] [expr {$vss_dy - 0.15}] [expr {$ring_x0 + 1.0}] [expr {$vss_dy + 0.15}]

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
        puts "dac_array: [llength $boxes] of '$why', first at $first um"
    }
    if {$errors > 0} {
        error "$errors DRC errors"
    }
    lassign [box values] x0 y0 x1 y1
    puts [format "dac_array: no DRC error, %.2f by %.2f um" [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}]]

    # Write a flat copy
    # Magic derives the thick-oxide layer cell by cell, so siblings closer than
    # its spacing rule keep separate HVI shapes. A flat copy merges them.
    cellname rename $top ${top}_placed
    flatten $top
    load $top
    label_pins
    puts "dac_array: [port last] ports and [expr {[llength $pins] - [port last]}] inner nets labelled"
    gds write $gds
    if {[feedback count] > 0} {
        error "[feedback count] problems while writing $gds"
    }
    puts "dac_array: wrote $gds"
} message]} {
    puts stderr "dac_array: $message"
    exit 1
}
quit -noprompt
