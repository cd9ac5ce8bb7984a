# Layout drawing procedures

# Coordinate on the 5 nm grid, in microns
proc u {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

# Paint one layer over a rectangle
proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

# Square of a layer centred on a point
proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Straight wire of a given width between two points
# Unlike hwire and vwire, it reaches half a width past both end points.
proc wire {layer width x0 y0 x1 y1} {
    set half [expr {$width / 2.0}]
    if {$x0 == $x1} {
        rect $layer [expr {$x0 - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {$x0 + $half}] [expr {max($y0, $y1) + $half}]
    } elseif {$y0 == $y1} {
        rect $layer [expr {min($x0, $x1) - $half}] [expr {$y0 - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {$y0 + $half}]
    } else {
        error "wire on $layer from ($x0, $y0) to ($x1, $y1) is not straight"
    }
}

# Horizontal wire from x0 to x1
proc hwire {layer y x0 x1 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# Vertical wire from y0 to y1
proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Vias at one point from a lower conductor up to a higher one
# A flat via keeps its metal 1 within the height of a gate contact's strip.
proc via {x y from to {shape square}} {
    set levels {li m1 m2 m3 m4 m5}
    set first [lsearch $levels $from]
    set last [lsearch $levels $to]
    if {$first < 0 || $last <= $first} {
        error "no via from $from to $to"
    }
    for {set level $first} {$level < $last} {incr level} {
        switch [lindex $levels $level] {
            li {
                pad mcon $x $y 0.085
                pad m1 $x $y 0.16
            }
            m1 {
                if {$shape eq "flat"} {
                    rect m1 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
                } else {
                    pad m1 $x $y 0.16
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
                pad m4 $x $y 0.59
                pad via4 $x $y 0.59
                pad m5 $x $y 1.0
            }
        }
    }
}

# Bounding box of some layers inside a region of the loaded cell, or {}
proc find {layers x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    select clear
    foreach layer $layers {
        select more area $layer
    }
    lassign [select bbox] a b c d
    select clear
    if {$c - $a < 0.01} {
        return {}
    }
    return [list $a $b $c $d]
}
