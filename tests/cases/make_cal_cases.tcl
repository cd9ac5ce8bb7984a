#!/usr/bin/env tclsh
# Synthetic cal bench waveforms
#
# Generates the cal_*.dat cases beside this script. The files are committed
# with this generator, which writes them again when run.

source [file join [file dirname [info script]] case_tables.tcl]
set logic 1.8
set common 1.5
set edge 10e-9

# Logic step list from pairs of instant and level, with 10 ns edges
proc steps {pairs} {
    global edge
    set points [list 0 0]
    set level 0
    foreach {t next} $pairs {
        lappend points $t $level [expr {$t + $edge}] $next
        set level $next
    }
    lappend points 1e-3 $level
    return $points
}

# One calibration, as the logic runs it with a 1 us clock: the first preset
# opens at 10 us, each decision takes 4 us, a strobe rises 2 us after its
# preset opens and falls 1.5 us later, and cal_done rises 1 us after the last
# strobe rises. drifts are the node's moves in volts and kept the bits that the
# logic keeps, both from the most significant bit down. A strobe_length of 1 us
# makes the strobe fall on the decision edge, and trim_lag delays the trim's
# change after that edge.
proc calibration {release drifts kept {strobes 6} {done 1} {strobe_length 1.5e-6} {trim_lag 0}} {
    global logic common
    set reset [steps [list $release $logic]]
    set preset_pairs [list 8e-6 $logic]
    set strobe_pairs {}
    set node [list 0 $common]

    # trim starts at mid-code
    set trims [dict create 5 [list 1e-6 $logic] 4 {} 3 {} 2 {} 1 {} 0 {}]

    for {set index 0} {$index < 6} {incr index} {
        set bit [expr {5 - $index}]
        set open [expr {10e-6 + 4e-6 * $index}]
        set rise [expr {$open + 2e-6}]
        set decide [expr {$rise + 1e-6}]
        set drift [lindex $drifts $index]

        # preset opens, the node drifts until the strobe and holds, then the
        # next preset pulls it back
        lappend preset_pairs $open 0
        lappend node $open $common $rise [expr {$common + $drift}] $decide [expr {$common + $drift}]
        lappend node [expr {$decide + 0.2e-6}] $common

        if {$index < $strobes} {
            lappend strobe_pairs $rise $logic [expr {$rise + $strobe_length}] 0
        }

        # keep or clear this bit and set the next one
        set level [expr {[lindex $kept $index] ? $logic : 0}]
        dict lappend trims $bit [expr {$decide + $trim_lag}] $level
        if {$bit > 0} {
            dict lappend trims [expr {$bit - 1}] $decide $logic
            lappend preset_pairs $decide $logic
        }
    }

    set signals [dict create x $node preset [steps $preset_pairs] strobe [steps $strobe_pairs]]
    dict set signals comp [steps $strobe_pairs]
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        dict set signals trim$bit [steps [dict get $trims $bit]]
    }
    dict set signals cal_rst_n $reset
    set finish [expr {10e-6 + 4e-6 * 5 + 3e-6}]
    dict set signals cal_done [steps [expr {$done ? [list $finish $logic] : {}}]]
    return $signals
}

# Every decision right, the least drift on the last bit
write_case cal_reference.dat [calibration 2e-6 {0.150 -0.080 0.060 -0.040 0.030 -0.025} {1 0 1 0 1 0}] 0.1e-6 40e-6

# Two decisions wrong beyond the margin, one within it, the least drift on trim3
write_case cal_wrong.dat [calibration 3e-6 {0.150 -0.080 0.012 -0.040 0.030 -0.025} {1 1 0 0 1 1}] 0.1e-6 40e-6

# Strobe falling on the decision edge, as the logic once had it, and the
# trim settling 20 ns later
write_case cal_short_strobe.dat [calibration 2e-6 {0.150 -0.080 0.060 -0.040 0.030 -0.025} {1 0 1 0 1 0} 6 1 1e-6 20e-9] 0.1e-6 40e-6

# A value that is not a number
write_case cal_garbled.dat [calibration 2e-6 {0.150 -0.080 0.060 -0.040 0.030 -0.025} {1 0 1 0 1 0}] 0.1e-6 40e-6 200

# The last strobe missing
write_case cal_five_strobes.dat [calibration 2e-6 {0.150 -0.080 0.060 -0.040 0.030 -0.025} {1 0 1 0 1 0} 5] 0.1e-6 40e-6

# cal_done never rises
write_case cal_no_done.dat [calibration 2e-6 {0.150 -0.080 0.060 -0.040 0.030 -0.025} {1 0 1 0 1 0} 6 0] 0.1e-6 40e-6

# No node column
write_case cal_no_node.dat [dict remove [calibration 2e-6 {0.150 -0.080 0.060 -0.040 0.030 -0.025} {1 0 1 0 1 0}] x] 0.1e-6 40e-6
