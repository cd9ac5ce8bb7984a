#!/usr/bin/env tclsh
# Synthetic model bench data
#
# Generates the model_*.dat and model_*.log cases beside this script. The files
# are committed with this generator, which writes them again when run.

set here [file dirname [file normalize [info script]]]
source [file join $here case_tables.tcl]

proc write_text {name text} {
    global here
    set out [open [file join $here $name] w]
    puts -nonewline $out $text
    close $out
    puts "wrote $name"
}

# Block operating points: DAC 124 uA, source gain 4, copy gain 1, the design's
# trim weights, and a sink that is sink_error away from the source at mid-code
proc blocks_table {sink_error {skip {}} {garble {}}} {
    set dac 124.0
    set source 496.0
    set mid [expr {$source * (1 + $sink_error)}]
    set weights {0.0025 0.005 0.01 0.02 0.04 0.08}
    set text "trim half i_dac i_source i_copy i_sink\n"
    foreach {trim half} {32 1 32 0 33 0 34 0 36 0 40 0 48 0 0 0} {
        if {"$trim,$half" eq $skip} {
            continue
        }
        set share [expr {0.91875 + 0.00125 * $half}]
        foreach bit {0 1 2 3 4 5} weight $weights {
            if {$trim & (1 << $bit)} {
                set share [expr {$share + $weight}]
            }
        }
        set sink [format %.6f [expr {$mid * $share}]]
        if {"$trim,$half" eq $garble} {
            set sink "4.9x2"
        }
        append text "$trim $half $dac $source $dac $sink\n"
    }
    return $text
}

# Sink 1 % strong: balance at trim 29, where 0.99125 of the mid-code output is
# 496.58 uA against trim 28's 495.32 uA
write_text model_blocks_sink_high.dat [blocks_table 0.01]

# Sink 2 % weak: balance at trim 41, where 1.02125 of the mid-code output is
# 496.41 uA against trim 40's 495.19 uA
write_text model_blocks_sink_low.dat [blocks_table -0.02]

write_text model_blocks_no_row.dat [blocks_table 0.01 48,0]
write_text model_blocks_garbled.dat [blocks_table 0.01 {} 36,0]

# Calibration node of 5 pF with 0.5 uA of its own, 1 uA injected each way.
# x rises at 0.3 V/us in the first integration, up to a clamp at 1.75 V,
# and falls at 0.1 V/us in the second. The recorded current may be given the
# wrong sign, or the preset may open once only.
proc node_signals {capacitance inject {recorded 1} {second_opening 1}} {
    set rise [expr {(0.5e-6 + $inject) / $capacitance}]
    set fall [expr {(0.5e-6 - $inject) / $capacitance}]
    set clamped [expr {9e-6 + 0.25 / $rise}]
    set x [list 0 0 6e-6 1.5 9e-6 1.5 $clamped 1.75 11e-6 1.75 11.05e-6 1.5 12e-6 1.5 \
        14e-6 [expr {1.5 + $fall * 2e-6}]]
    set preset {0 0 6e-6 0 6.005e-6 1.8 9e-6 1.8 9.005e-6 0 11e-6 0 11.005e-6 1.8}
    if {$second_opening} {
        lappend preset 12e-6 1.8 12.005e-6 0
    }
    lappend preset 14e-6 [lindex $preset end]
    set shown [expr {$recorded * $inject}]
    set current [list 0 0 6e-6 0 6.1e-6 $shown 11.5e-6 $shown 11.6e-6 [expr {-$shown}] \
        14e-6 [expr {-$shown}]]
    return [dict create x $x v_we $x preset $preset i_inject $current]
}

write_case model_node_reference.dat [node_signals 5e-12 1e-6] 20e-9 14e-6
write_case model_node_swapped.dat [node_signals 5e-12 1e-6 -1] 20e-9 14e-6
write_case model_node_one_opening.dat [node_signals 5e-12 1e-6 1 0] 20e-9 14e-6
write_case model_node_garbled.dat [node_signals 5e-12 1e-6] 20e-9 14e-6 300

# Transistor cycle: 500 uA cathodic from 20 us, 495 uA anodic from 140 us,
# each 100 us with 10 ns edges, so 50.0 nC and 49.5 nC
proc cycle_signals {sign} {
    set current [list 0 0 20e-6 0 20.01e-6 [expr {-$sign * 500e-6}] 120e-6 [expr {-$sign * 500e-6}] \
        120.01e-6 0 140e-6 0 140.01e-6 [expr {$sign * 495e-6}] 240e-6 [expr {$sign * 495e-6}] \
        240.01e-6 0 250e-6 0]
    set sink {0 0 20e-6 0 20.005e-6 1.8 120e-6 1.8 120.005e-6 0 250e-6 0}
    set source {0 0 140e-6 0 140.005e-6 1.8 240e-6 1.8 240.005e-6 0 250e-6 0}
    return [dict create i_we $current sink $sink source $source]
}

write_case model_cycle_reference.dat [cycle_signals 1] 0.5e-6 250e-6
write_case model_cycle_swapped.dat [cycle_signals -1] 0.5e-6 250e-6

# Model output: the cathodic phase 1 % high and the anodic 0.5 % low, and the
# other way round
proc model_log {cathodic anodic} {
    return "model: calibrating\ntrim_code = 33\nideal_trim = 33\ncal_time_us = 30.500\n\
model: cycle run\nmodel_cathodic_nc = $cathodic\nmodel_anodic_nc = $anodic\n\
model_fullscale_ua = 497.500\nmodel_mismatch_pct = 1.0\nmodel_residual_mv = 0.3\n"
}

write_text model_cathodic_worse.log [model_log 50.5 49.2525]
write_text model_anodic_worse.log [model_log 50.25 48.9555]
write_text model_garbled.log [string map {50.5 50,5} [model_log 50.5 49.2525]]
write_text model_no_anodic.log [string map {model_anodic_nc model_anodic} [model_log 50.5 49.2525]]
write_text model_twice.log "[model_log 50.5 49.2525]model_cathodic_nc = 50.0\n"

# Records: four draws with known INL, mismatch and trims, of which draw 2
# misses the INL and a mismatch at code 4, and draw 3 ends two steps off
proc draws_table {{garble 0}} {
    set text "draw trim ideal inl_source inl_sink"
    for {set code 1} {$code < 32} {incr code} {
        append text " mismatch$code"
    }
    append text "\n"
    foreach {draw trim ideal inl_source inl_sink level code4 code31} {
        1 33 33 0.05 0.05 0.1 0.1 0.1
        2 30 31 0.6 0.6 -0.2 -1.5 -0.2
        3 40 38 0.1 0.12 0.3 0.3 0.3
        4 33 32 0.2 0.1 0.05 0.05 0.9
    } {
        set row "$draw $trim $ideal $inl_source $inl_sink"
        for {set code 1} {$code < 32} {incr code} {
            if {$code == 4} {
                append row " $code4"
            } elseif {$code == 31} {
                append row " $code31"
            } else {
                append row " $level"
            }
        }
        if {$draw == $garble} {
            set row [string map {0.3 0,3} $row]
        }
        append text "$row\n"
    }
    return $text
}

write_text model_draws_reference.dat [draws_table]
write_text model_draws_garbled.dat [draws_table 3]

# Sweep of the sink error from -10 % to +10 %: the trim ends at 63 below -7 %
# and at 0 above +7 %, at most 1 % remains from -7 % to +8 %, and inside the
# trim range at most 0.15 % remains with one point a step off
proc sweep_table {low high} {
    set text "sink_error_pct trim ideal mismatch31_pct\n"
    set mismatch {-10 -3.2 -9 -2.2 -8 -1.2 -7 -0.2 8 0.5 9 1.3 10 2.3}
    for {set error $low} {$error <= $high} {incr error} {
        if {$error <= -7} {
            set trim 63
            set ideal 63
        } elseif {$error >= 7} {
            set trim 0
            set ideal 0
        } else {
            set ideal [expr {32 - 4 * $error}]
            set trim [expr {$error == 2 ? $ideal + 1 : $ideal}]
        }
        if {[dict exists $mismatch $error]} {
            set value [dict get $mismatch $error]
        } elseif {$error == 3} {
            set value -0.15
        } elseif {$error >= 7} {
            set value 0.4
        } else {
            set value [expr {$error % 2 ? 0.1 : -0.1}]
        }
        append text "$error.0 $trim $ideal $value\n"
    }
    return $text
}

write_text model_sweep_reference.dat [sweep_table -10 10]
write_text model_sweep_narrow.dat [sweep_table -3 3]
