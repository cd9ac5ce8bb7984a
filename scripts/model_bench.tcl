#!/usr/bin/env tclsh
# Model bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts figures.tcl]

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

proc progress {message} {
    puts "model bench: $message"
    flush stdout
}

# Check the settings that signoff gives a command bench
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set, so run the bench through signoff"
    }
}
set folder $env(SIGNOFF_DIR)
file mkdir $folder

# Write the ngspice settings of the plain benches, one thread a run
set out [open [file join $folder .spiceinit] w]
puts $out "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $out

# Run one deck of benches/model on the corner's models and cells, with the
# parameters given, and fail on any ngspice error
proc spice {name parameters} {
    global root folder env
    set in [open [file join $root benches model $name.spice]]
    set lines [split [read $in] \n]
    close $in

    set deck [file join $folder $name.sp]
    set out [open $deck w]
    puts $out [lindex $lines 0]
    puts $out ".include $env(SIGNOFF_HEADER)"
    puts $out ".include $env(SIGNOFF_NETLIST)"
    dict for {parameter value} $parameters {
        puts $out ".param $parameter=$value"
    }
    puts $out [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    close $out

    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        fail "ngspice on $name.sp failed ($message), see $log"
    }
    set in [open $log]
    set text [read $in]
    close $in
    foreach pattern {{(?i)^\s*error} {(?i)timestep too small} {(?i)aborted} {no such (command|vector)}} {
        if {[regexp -line -- $pattern $text line]} {
            fail "ngspice on $name.sp: '[string trim $line]', see $log"
        }
    }
}

# Run a measurement script of this bench and return its figures
proc measure {script required args} {
    global root
    if {[catch {exec tclsh [file join $root scripts $script] {*}$args 2>@1} output]} {
        fail $output
    }
    if {[catch {figures::parse $output $required $script} figures]} {
        fail $figures
    }
    return $figures
}

cd $folder

# Measure the DAC, the mirrors and the trim branches at code 31
progress "operating points of the current path at code 31"
spice blocks {}
set blocks [measure measure_model_blocks.tcl \
    {unit_ua source_gain sink_error base_weight weight_t0 weight_t1 weight_t2 weight_t3
     weight_t4 weight_t5 half_weight balance_trim balance_net_ua} blocks.dat]

# Measure the calibration node at the trim that balances the operating points
# best, with 1 uA each way beside the current that cancels what remains there
set cancel [expr {-[dict get $blocks balance_net_ua]}]
set first [format %.4f [expr {$cancel + 1.0}]]
set second [format %.4f [expr {$cancel - 1.0}]]
progress "calibration node at trim [dict get $blocks balance_trim], $first uA and $second uA injected"
spice node [dict create trim_code [dict get $blocks balance_trim] inject_first ${first}u \
    inject_second ${second}u]
set node [measure measure_model_node.tcl {node_pf vcm_v} node.dat]

# Run the model on these parameters through its calibration and a cycle
set parameters [dict create vh_v $env(SIGNOFF_VDD)]
foreach name {unit_ua source_gain sink_error base_weight weight_t0 weight_t1 weight_t2
              weight_t3 weight_t4 weight_t5 half_weight} {
    dict set parameters $name [dict get $blocks $name]
}
foreach name {node_pf vcm_v} {
    dict set parameters $name [dict get $node $name]
}
set out [open model_parameters.txt w]
dict for {name value} $parameters {
    puts $out "$name = $value"
}
close $out

progress "model calibration and cycle in Icarus"
set overrides {}
dict for {name value} $parameters {
    lappend overrides -P model_tb.$name=$value
}
set sources [lmap path {rtl/reset_sync.sv rtl/cal_fsm.sv rtl/phase_seq.sv rtl/stim_ctrl.sv
                        model/channel_model.sv model/stim_model.sv benches/model/model_tb.sv} {
    file join $root $path
}]
if {[catch {exec iverilog -g2012 -Wall {*}$overrides -o model_tb.vvp {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n model_tb.vvp > model.log 2>@1} message]} {
    fail "vvp: $message"
}
if {[catch {figures::read model.log {trim_code ideal_trim cal_time_us model_cathodic_nc
        model_anodic_nc model_fullscale_ua model_mismatch_pct model_residual_mv}} model_figures]} {
    fail $model_figures
}

# Run one transistor cycle at the model's trim
set trim [dict get $model_figures trim_code]
progress "transistor cycle at code 31 and trim $trim"
spice cycle [dict create trim_code $trim]
set charge [measure measure_model_charge.tcl {charge_error_pct} model.log cycle.dat]

# Print the figures
foreach figures [list $blocks $node $model_figures $charge] {
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
