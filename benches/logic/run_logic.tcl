#!/usr/bin/env tclsh
# Logic testbenches in Icarus

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

set sources {
    rtl/reset_sync.sv rtl/cal_fsm.sv rtl/phase_seq.sv rtl/stim_ctrl.sv
    model/channel_model.sv model/stim_model.sv
    benches/logic/bench_pkg.sv
}
set benches $argv
if {[llength $benches] == 0} {
    set benches {benches/logic/tb_logic.sv benches/logic/tb_search.sv}
}
set limit 600
if {[info exists env(LOGIC_TIMEOUT)]} {
    set limit $env(LOGIC_TIMEOUT)
}

if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
file mkdir $work

set failures 0
set unknown 0
foreach bench $benches {
    set top [file rootname [file tail $bench]]
    set image [file join $work $top.vvp]
    foreach source [concat $sources [list $bench]] {
        if {![file exists $source]} {
            fail "$source is missing"
        }
    }

    # Compile with every register left unknown at time zero
    puts "logic: compiling $top"
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$sources $bench 2>@1} output]} {
        puts $output
        fail "$top does not compile"
    }

    # Run, stopping a bench that hangs
    puts "logic: running $top"
    set start [clock seconds]
    set status [catch {exec timeout $limit vvp -n $image 2>@1} output options]
    if {$status} {
        puts $output
        set code [lindex [dict get $options -errorcode] end]
        if {$code == 124} {
            fail "$top timed out after $limit s"
        }
        fail "$top stopped with an error"
    }

    # Echo the bench's report and read its summary
    set summaries {}
    set failed_lines 0
    set unknown_lines 0
    foreach line [split $output \n] {
        if {[regexp "^$top: (\\d+) failed, (\\d+) unknown outputs\$" $line -> count unknown_count]} {
            lappend summaries [list $count $unknown_count]
            continue
        }
        puts $line
        if {[regexp {^FAIL: } $line]} {
            incr failed_lines
        } elseif {[regexp {^UNKNOWN: } $line]} {
            incr unknown_lines
        } elseif {[regexp {^(ERROR|FATAL|VVP error)} $line]} {
            fail "$top reported a simulator error"
        }
    }
    if {[llength $summaries] != 1} {
        fail "$top printed [llength $summaries] summary lines, not one"
    }
    lassign [lindex $summaries 0] count unknown_count
    if {$count != $failed_lines || $unknown_count != $unknown_lines} {
        fail "$top counts $count failures and $unknown_count unknown outputs but lists $failed_lines and $unknown_lines"
    }
    puts "logic: $top ran in [expr {[clock seconds] - $start}] s, $count failed, $unknown_count unknown outputs"
    incr failures $count
    incr unknown $unknown_count
}

puts "failures = $failures"
puts "unknown_outputs = $unknown"
