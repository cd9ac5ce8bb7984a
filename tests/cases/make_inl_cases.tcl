#!/usr/bin/env tclsh
# Synthetic INL bench tables
#
# Generates the inl_*.dat and trim_*.dat cases beside this script. The files
# are committed with this generator, which writes them again when run.

set here [file dirname [file normalize [info script]]]

proc write_table {name header rows} {
    global here
    set out [open [file join $here $name] w]
    puts $out $header
    foreach row $rows {
        puts $out $row
    }
    close $out
    puts "wrote $name"
}

# Straight 16 uA steps with one code pushed off the line on each output
proc codes {source_code source_push sink_code sink_push} {
    set rows {}
    for {set code 0} {$code < 32} {incr code} {
        set source [expr {16.0 * $code + ($code == $source_code ? $source_push : 0)}]
        set sink   [expr {16.2 * $code + ($code == $sink_code ? $sink_push : 0)}]
        lappend rows [format "%d %.6f %.6f" $code $source $sink]
    }
    return $rows
}

# Sink 2 % above the source at mid-code, steps of 0.25 % of the output
proc trims {} {
    set source 496.0
    set nominal 505.92
    set unit [expr {$nominal * 0.0025}]
    set base [expr {$nominal - 32.5 * $unit}]
    set rows {}
    foreach {trim half} {32 1 32 0 33 0 34 0 36 0 40 0 48 0 0 0} {
        set sink [expr {$base + ($trim + 0.5 * $half) * $unit}]
        lappend rows [format "%d %d %.6f %.6f" $trim $half $source $sink]
    }
    return $rows
}

# Sink off the line by 0.3 step at code 12, source by 0.2 step at code 20
write_table inl_sink_worse.dat "code i_source i_sink" [codes 20 -3.2 12 4.86]

# The same errors on the other outputs
write_table inl_source_worse.dat "code i_source i_sink" [codes 12 4.8 20 -3.24]

# One code missing
write_table inl_short.dat "code i_source i_sink" [lrange [codes 20 -3.2 12 4.86] 0 30]

# A value that is not a number
set rows [codes 20 -3.2 12 4.86]
lset rows 7 "7 112.0 11x.4"
write_table inl_garbled.dat "code i_source i_sink" $rows

write_table trim_reference.dat "trim half i_source i_sink" [trims]

# The top bit's row missing
write_table trim_short.dat "trim half i_source i_sink" [lrange [trims] 0 end-1]
