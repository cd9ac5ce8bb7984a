#!/usr/bin/env tclsh
# Block testbench runner

proc usage {} {
    puts stderr "usage: tclsh scripts/blockbench.tcl DECK \[typ|slow|fast\]"
    exit 2
}

if {[llength $argv] < 1 || [llength $argv] > 2} { usage }
set deck [lindex $argv 0]
set corner [expr {[llength $argv] == 2 ? [lindex $argv 1] : "typ"}]

# Corners from the specification's limits, each [[corner]] table read for its
# name, process, vdd, temp and vlogic
set root [file normalize [file dirname [file dirname [info script]]]]
set limits [file join $root signoff stimulator.limits.toml]
if {[catch {open $limits} in]} {
    puts stderr "blockbench: no limits file $limits"
    exit 2
}
set tables [regsub -all {\[\[corner\]\]} [read $in] "\x01"]
close $in
foreach table [lrange [split $tables "\x01"] 1 end] {
    set table [lindex [split $table "\["] 0]
    set found {}
    foreach {key pattern} {
        name    {\mname\s*=\s*"([^"]+)"}
        process {\mprocess\s*=\s*"([^"]+)"}
        vdd     {\mvdd\s*=\s*([-0-9.eE]+)}
        temp    {\mtemp\s*=\s*([-0-9.eE]+)}
        vlogic  {\mvlogic\s*=\s*([-0-9.eE]+)}
    } {
        if {![regexp $pattern $table -> value]} {
            puts stderr "blockbench: a corner in $limits has no $key"
            exit 2
        }
        dict set found $key $value
    }
    set name [dict get $found name]
    set process($name) [dict get $found process]
    set supply($name) [dict get $found vdd]
    set temp($name) [dict get $found temp]
    set logic($name) [dict get $found vlogic]
}
if {![info exists process($corner)]} { usage }
if {![file readable $deck]} {
    puts stderr "blockbench: no deck $deck"
    exit 2
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "blockbench: PDK_ROOT is not set"
    exit 2
}
set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file readable $lib]} {
    puts stderr "blockbench: no model library at $lib"
    exit 2
}

# Write the run deck: title, models and corner, then the bench body
set name [file rootname [file tail $deck]]
set dir [file join $root build blocks $name $corner]
file mkdir $dir
set in [open $deck]
set body [split [read $in] \n]
close $in
set out [open [file join $dir run.sp] w]
puts $out [lindex $body 0]
puts $out ".lib $lib $process($corner)"
puts $out ".temp $temp($corner)"
puts $out ".param vdd=$supply($corner) vlogic=$logic($corner)"
puts $out [string map [list \$ROOT $root] [join [lrange $body 1 end] \n]]
close $out

# Write the stress probes of the deck's own devices where the deck asks for them
if {[regexp -line {^\.include\s+probes\.spice\s*$} [join $body \n]]} {
    set netlists [lsort [glob [file join $root spice *.spice]]]
    if {[catch {exec tclsh [file join $root scripts stress_probes.tcl] [file join $dir probes.spice] \
            - "" [file join $dir run.sp] {*}$netlists} message]} {
        puts stderr "blockbench: $message"
        exit 1
    }
    puts $message
}

# Run ngspice in the run folder and show its log
puts "blockbench: $name at $corner in $dir"
cd $dir
set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
set log [open run.log]
puts [read $log]
close $log
if {$status} {
    puts stderr "blockbench: ngspice failed: $message"
    exit 1
}
