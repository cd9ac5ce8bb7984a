#!/usr/bin/env tclsh
# Synthetic stim bench waveforms
#
# Generates the stim_*.dat cases beside this script. The files are committed
# with this generator, which writes them again when run.

source [file join [file dirname [info script]] case_tables.tcl]

# Pulse of a given height between two instants with 10 ns edges
proc pulse {base height start stop} {
    set edge 10e-9
    return [list 0 $base $start $base [expr {$start + $edge}] [expr {$base + $height}] \
        $stop [expr {$base + $height}] [expr {$stop + $edge}] $base 1e-3 $base]
}

# Join pulses that do not overlap
proc join_pulses {base args} {
    set points [list 0 $base]
    foreach pulse $args {
        foreach {t v} [lrange $pulse 2 end-2] {
            lappend points $t $v
        }
    }
    lappend points 1e-3 $base
    return $points
}

# Phase of a given current with a switching spike of a given multiple of that
# current for its first 0.1 us, so its charge is the current times
# 100 us + (factor - 1) x 0.1 us
proc spiked {current start stop factor} {
    set edge 10e-9
    set spike [expr {$factor * $current}]
    set spike_end [expr {$start + 0.1e-6}]
    return [list 0 0 $start 0 [expr {$start + $edge}] $spike $spike_end $spike \
        [expr {$spike_end + $edge}] $current $stop $current [expr {$stop + $edge}] 0 1e-3 0]
}

# Reference cycle: reset at 10 us, done at 40 us, cycles at 50 us and 450 us,
# each phase driven 2 us after its pin. Factors are the full-scale cathodic
# and anodic spikes; the code-4 phases spike three times their level. Extra
# pulses are merged in by their start.
proc reference {cathodic_full anodic_full cathodic_small anodic_small short_close
        {cathodic_factor 3} {anodic_factor 2} {extra {}}} {
    set logic 1.8
    set pulses [list \
        [spiked [expr {-$cathodic_full}] 52e-6 152e-6 $cathodic_factor] \
        [spiked $anodic_full 172e-6 272e-6 $anodic_factor] \
        [spiked [expr {-$cathodic_small}] 452e-6 552e-6 3] \
        [spiked $anodic_small 572e-6 672e-6 3] \
        {*}$extra]
    set current [join_pulses 0 {*}[lsort -real -index 2 $pulses]]
    set supply_vh [join_pulses 250e-6 \
        [offset [spiked $anodic_full 172e-6 272e-6 $anodic_factor] 250e-6] \
        [offset [spiked $anodic_small 572e-6 672e-6 3] 250e-6]]
    return [dict create \
        i_we $current \
        v_we [list 0 6.4 272e-6 6.4 272.01e-6 6.4123 1e-3 6.4123] \
        v_ret [list 0 6.4 1e-3 6.4] \
        cathodic [join_pulses 0 [pulse 0 $logic 50e-6 150e-6] [pulse 0 $logic 450e-6 550e-6]] \
        anodic [join_pulses 0 [pulse 0 $logic 170e-6 270e-6] [pulse 0 $logic 570e-6 670e-6]] \
        sink_on [join_pulses 0 [pulse 0 $logic 52e-6 152e-6] [pulse 0 $logic 452e-6 552e-6]] \
        source_on [join_pulses 0 [pulse 0 $logic 172e-6 272e-6] [pulse 0 $logic 572e-6 672e-6]] \
        cal_rst_n [list 0 0 10e-6 0 10.01e-6 $logic 1e-3 $logic] \
        cal_done [list 0 0 40e-6 0 40.01e-6 $logic 1e-3 $logic] \
        short_gate [list 0 0 $short_close 0 [expr {$short_close + 10e-9}] 4.0 1e-3 4.0] \
        i_vh $supply_vh \
        i_vdd [list 0 10e-6 1e-3 10e-6] \
        i_vr1 [list 0 5e-6 1e-3 5e-6] \
        i_vr2 [list 0 -1e-6 1e-3 -1e-6] \
        sample_run [list 0 0 1e-3 0]]
}

# Shift every value of a point list
proc offset {points amount} {
    set shifted {}
    foreach {t v} $points {
        lappend shifted $t [expr {$v + $amount}]
    }
    return $shifted
}

# Sink stronger at full scale, source stronger at code 4
write_case stim_reference.dat [reference 500e-6 495e-6 64e-6 65e-6 283e-6] 1e-6 900e-6

# The same magnitudes and spikes with source and sink exchanged
write_case stim_swapped.dat [reference 495e-6 500e-6 65e-6 64e-6 283e-6 2 3] 1e-6 900e-6

# Short already closed when the residual is read
write_case stim_short_early.dat [reference 500e-6 495e-6 64e-6 65e-6 275e-6] 1e-6 900e-6

# Cathodic pulses of 320 uA for 20 ns, 1 us before each cathodic phase, as the
# short's opening can give: above half of either level, five times the code-4 one
write_case stim_opening_pulse.dat [reference 500e-6 495e-6 64e-6 65e-6 283e-6 3 2 \
    [list [pulse 0 -320e-6 51e-6 51.02e-6] [pulse 0 -320e-6 451e-6 451.02e-6]]] 1e-6 900e-6

# A value that is not a number
write_case stim_garbled.dat [reference 500e-6 495e-6 64e-6 65e-6 283e-6] 1e-6 900e-6 500

# No supply current columns
set signals [reference 500e-6 495e-6 64e-6 65e-6 283e-6]
write_case stim_no_supply.dat [dict remove $signals i_vdd i_vr1 i_vr2] 1e-6 900e-6

# No drive columns of the logic
write_case stim_no_drive.dat [dict remove $signals sink_on source_on] 1e-6 900e-6

# A mismatch sample, which stops after the full-scale cycle
set sample [dict replace $signals sample_run [list 0 1 1e-3 1]]
write_case stim_sample.dat $sample 1e-6 290e-6

# The same record cut short in a run that is not a sample
write_case stim_cut.dat $signals 1e-6 290e-6

# No column that says whether the run is a sample
write_case stim_no_sample.dat [dict remove $signals sample_run] 1e-6 900e-6
