#!/usr/bin/env tclsh
# Tests of the datasheet's results tables

source [file join [file dirname [info script]] testlib.tcl]

set source [file join $cases results]
set work [file join $root build tests results_table]
file delete -force $work

# Copy the known run, its project and the datasheet into a case folder
proc fresh {name} {
    global source work
    set folder [file join $work $name]
    file mkdir $folder
    foreach part {project run datasheet.md} {
        file copy [file join $source $part] $folder
    }
    return $folder
}

proc generate {folder {run run} {project project}} {
    global root
    set status [catch {exec tclsh [file join $root scripts results_table.tcl] "test run" \
        [file join $folder $run] [file join $folder datasheet.md] [file join $folder $project] 2>@1} output]
    return [list $status $output]
}

proc slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Cells of the table line that starts with a label
proc row {text label} {
    foreach line [split $text \n] {
        if {[string match "| $label |*" $line]} {
            return [lmap cell [split [string range $line 1 end-1] |] {string trim $cell}]
        }
    }
    return {}
}

# Rows from the CI run's tables
set folder [fresh known]
lassign [generate $folder] status output
check "known run generates" {$status == 0}
set text [slurp [file join $folder datasheet.md]]
set extracted "schematic, dac_array and sink_mirror extracted"

set cells [row $text charge_mismatch]
check "charge_mismatch per corner" {[lrange $cells 3 5] eq {0.0029 0.0234 0.035}}
check "charge_mismatch limit and source" {[lindex $cells 2] eq "at most 1 %" && [lindex $cells 6] eq $extracted}
check "charge_mismatch met" {[lindex $cells 7] eq "met"}
set cells [row $text charge_mismatch_mc]
check "charge_mismatch_mc range" {[lrange $cells 3 5] eq {{0.0131 to 0.2279, 20 samples} {} {}}}
check "raw_mismatch range with its sign" {[lindex [row $text raw_mismatch] 3] eq "-0.9166 to 0.3171, 20 samples"}
check "raw_mismatch reported as stretch" {[lindex [row $text raw_mismatch] 7] eq "reported, stretch"}
set cells [row $text "peak_stress (vdd=13.4)"]
check "peak_stress per corner at 13.4 V" {[lrange $cells 3 5] eq {5.3018 5.3498 5.2939}}
set cells [row $text fullscale_typ]
check "fullscale_typ at typ alone" {[lrange $cells 3 5] eq {494.97 {} {}}}
check "fullscale_typ both limits" {[lindex $cells 2] eq "at least 486.1, at most 505.9 uA"}
set cells [row $text model_charge]
check "model_charge not run yet at every corner" {[lrange $cells 3 5] eq {{not run yet} {not run yet} {not run yet}}}
check "model_charge from the model, open" {[lrange $cells 6 7] eq {model open}}
set cells [row $text logic_bench]
check "logic_bench not run yet at typ alone" {[lrange $cells 3 5] eq {{not run yet} {} {}}}
check "logic_bench from RTL simulation" {[lindex $cells 6] eq "RTL simulation"}
check "code4_mismatch met as stretch" {[lindex [row $text code4_mismatch] 7] eq "met, stretch"}
check "cal_decisions zero" {[lrange [row $text cal_decisions] 3 5] eq {0 0 0}}
set cells [row $text "sink_mirror gain"]
check "sink_mirror gain per corner" {[lrange $cells 3 5] eq {3.9942 3.9937 3.9947}}
check "sink_mirror gain from its layout" {[lindex $cells 6] eq "extracted layout"}
check "specification's row" {[lindex [row $text charge_mismatch] 8] eq "specification"}
check "project's own rows" {[lindex [row $text cal_decisions] 8] eq "project" && [lindex [row $text "sink_mirror gain"] 8] eq "project"}
check "sink_mirror trim_error range" {[lindex [row $text "sink_mirror trim_error"] 3] eq "0.045427 to 0.071287, 20 samples"}
check "run and verdicts named" {[string first "from the test run. The verdicts were stimulator SIGNOFF OPEN, sink_mirror SIGNOFF PASS." $text] >= 0}

# Areas: the drawn block's from its report, the rest summed from the schematic
check "sink_mirror area from its sign-off" {[lrange [row $text sink_mirror] 1 3] eq {22435 {layout, sink_mirror sign-off} 81}}
check "mirror_case gate, MIM and resistor area" {[lrange [row $text mirror_case] 1 3] eq {11 100 35}}
check "switch_case gate area counts m" {[lrange [row $text switch_case] 1 3] eq {4 0 0}}
check "area total" {[lrange [row $text total] 1 3] eq {15 100 35}}
check "wells_case has no area row" {![llength [row $text wells_case]]}
check "wells_case named as junctions alone" {[string first "wells_case hold only well junctions" $text] >= 0}
check "drawn blocks not summed from the schematic" {[row $text dac_array] eq ""}

# Stress figures beside peak_v
set cells [row $text "stress fast vdd=13.4"]
check "stress at fast" {[lindex $cells 1] == 5.2939 && [lindex $cells 3] == 2.0549 && [lindex $cells 5] == 0.20823}
check "stress at fast, its devices" {[lindex $cells 2] eq "`xchannel.xcore.xbias.xsinkcmp d-s`" && [lindex $cells 6] eq "`xchannel.xcore.xsnk.xwellmn3`"}
check "stress at typ" {[lindex [row $text "stress typ vdd=13.4"] 1] == 5.3018}

# Text outside the markers is kept, and a second run changes nothing
check "text around the tables kept" {[string first "Text between the tables stays." $text] > 0 && [string first "old stress" $text] < 0}
lassign [generate $folder] status
check "second run identical" {$status == 0 && [slurp [file join $folder datasheet.md]] eq $text}

# The worst at each corner, first at one corner and last at another
set folder [file join $work order]
file mkdir $folder
file copy [file join $source datasheet.md] $folder
set status [catch {exec tclsh [file join $root scripts results_table.tcl] "order run" \
    [file join $source order run] [file join $folder datasheet.md] [file join $source order project] 2>@1} output]
check "order case generates" {$status == 0}
set text [slurp [file join $folder datasheet.md]]
check "two-sided limit: nearest bound per corner" {[lrange [row $text "gain (cload=1p; cload=4p)"] 3 5] eq {4.03 3.975 3.98}}
check "upper limit: largest per corner" {[lrange [row $text "peak (temp=0 vdd=13.4; temp=85 vdd=13.4)"] 3 5] eq {5.3 5.4 5.25}}
set cells [row $text "slack (cload=1p; cload=4p)"]
check "lower limit: smallest per corner" {[lrange $cells 3 5] eq {0.4 0.3 -0.2}}
check "lower limit missed" {[lindex $cells 7] eq "missed"}

# Broken inputs must fail and leave the datasheet as it was
foreach {name replacement target} {
    table_garbled         table_garbled.md            run/stimulator/spec/table.md
    table_no_header       table_no_header.md          run/stimulator/spec/table.md
    table_worst_doubled   table_worst_doubled.md      run/stimulator/spec/table.md
    table_row_missing     table_row_missing.md        run/stimulator/spec/table.md
    values_garbled        values_garbled.csv          run/stimulator/spec/values.csv
    values_row_missing    values_row_missing.csv      run/stimulator/spec/values.csv
    values_unknown_row    values_unknown_row.csv      run/stimulator/spec/values.csv
    report_garbled        report_garbled.json         run/stimulator/report.json
    report_no_area        report_no_area.json         run/sink_mirror/report.json
    stress_no_thin        stress_no_thin.log          run/stimulator/spec/stress/typ_vdd_13.4/run.log
    stress_other_peak     stress_other_peak.log       run/stimulator/spec/stress/typ_vdd_13.4/run.log
    datasheet_no_marker   datasheet_no_marker.md      datasheet.md
    datasheet_twice       datasheet_twice.md          datasheet.md
    schematic_unknown     mirror_case_unknown.spice   project/spice/mirror_case.spice
    schematic_empty       wells_case_empty.spice      project/spice/wells_case.spice
    config_open_array     stimulator_open_array.toml  project/signoff/stimulator.toml
    no_table              {}                          run/stimulator/spec/table.md
    no_values             {}                          run/sink_mirror/spec/values.csv
    no_report             {}                          run/sink_mirror/report.json
    no_stress_log         {}                          run/stimulator/spec/stress/slow_vdd_13.4/run.log
    no_schematic          {}                          project/spice/switch_case.spice
    no_datasheet          {}                          datasheet.md
} {
    set folder [fresh $name]
    set path [file join $folder $target]
    file delete $path
    if {$replacement ne ""} {
        file copy [file join $source broken $replacement] $path
    }
    set before [expr {[file exists [file join $folder datasheet.md]] ? [slurp [file join $folder datasheet.md]] : ""}]
    lassign [generate $folder] status output
    check "$name fails" {$status != 0 && [string match "*results_table: *" $output]}
    set after [expr {[file exists [file join $folder datasheet.md]] ? [slurp [file join $folder datasheet.md]] : ""}]
    check "$name leaves the datasheet" {$after eq $before}
}

finish test_results_table
