#!/usr/bin/env tclsh
# Datasheet results tables

package require json

proc fail {message} {
    puts stderr "results_table: $message"
    exit 1
}

if {[llength $argv] < 3 || [llength $argv] > 4} {
    fail "give RUN RESULTS DATASHEET ?PROJECT?, for example\
        \"CI run of commit 998d83c, 2026-12-21\" build/signoff doc/datasheet.md"
}
lassign $argv run_name results datasheet root
if {$root eq ""} {
    set root [file dirname [file dirname [file normalize [info script]]]]
}

# Read a whole file, or fail with its name
proc slurp {path what} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Configurations

# Drop a comment that starts outside a string
proc strip_comment {line} {
    set quoted 0
    set index 0
    foreach char [split $line ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 [expr {$index - 1}]]
        }
        incr index
    }
    return $line
}

proc balanced {text} {
    expr {[regexp -all {\[} $text] == [regexp -all {\]} $text]}
}

# Strings and arrays become Tcl values, inline tables stay as text
proc toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {[string index $text 0] eq "\["} {
        set items {}
        foreach {match string bare} [regexp -all -inline {"([^"]*)"|([^\s,\[\]"]+)} $text] {
            lappend items [expr {$bare ne "" ? $bare : $string}]
        }
        return $items
    }
    return $text
}

# Sections of a configuration and its includes, as a list of header and keys
proc read_toml {path root} {
    set sections {}
    set header ""
    set keys [dict create]
    set open_key ""
    set number 0
    foreach line [split [slurp $path configuration] \n] {
        incr number
        set line [string trim [strip_comment $line]]
        if {$open_key ne ""} {
            append open_value " " $line
            if {[balanced $open_value]} {
                dict set keys $open_key [toml_value $open_value]
                set open_key ""
            }
            continue
        }
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[([\w.]+)\]\]$} $line -> name] || [regexp {^\[([\w.]+)\]$} $line -> name]} {
            lappend sections $header $keys
            set header $name
            set keys [dict create file $path]
        } elseif {[regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            if {[string index $value 0] eq "\[" && ![balanced $value]} {
                set open_key $key
                set open_value $value
            } else {
                dict set keys $key [toml_value $value]
            }
        } else {
            error "$path line $number is not a TOML key or header: '$line'"
        }
    }
    if {$open_key ne ""} {
        error "$path ends inside the array '$open_key'"
    }
    lappend sections $header $keys

    # Included files come first, as their rows do in the sign-off's tables
    set top [lindex $sections 1]
    if {[dict exists $top include]} {
        set included {}
        foreach name [dict get $top include] {
            lappend included {*}[read_toml [file join $root $name] $root]
        }
        set sections [concat $included $sections]
    }
    return $sections
}

# What the tables need from a configuration
proc configuration {root name} {
    set config [dict create name $name kind "" corners {} specs {} cells {} drawn {} schematic ""]
    set layout ""
    foreach {header keys} [read_toml [file join $root signoff $name.toml] $root] {
        switch -- $header {
            "" {
                if {[dict exists $keys kind]} {
                    dict set config kind [dict get $keys kind]
                }
            }
            corner - spec {
                if {![dict exists $keys name]} {
                    error "signoff/$name.toml has a \[\[$header\]\] with no name"
                }
                dict lappend config ${header}s $keys
            }
            library {
                foreach key {cells schematic} {
                    if {[dict exists $keys $key]} {
                        dict set config $key [dict get $keys $key]
                    }
                }
                if {[dict exists $keys layout]} {
                    set layout [dict get $keys layout]
                }
            }
            cell {
                if {[dict exists $keys layout]} {
                    dict lappend config drawn [dict get $keys name]
                }
            }
        }
    }
    if {$layout ne ""} {
        dict set config drawn [dict get $config cells]
    }
    if {[dict get $config kind] eq ""} {
        error "signoff/$name.toml and its includes give no kind"
    }
    return $config
}

# Sign-off tables

# Split a table line on the bars that are not escaped
proc cells_of {line} {
    set line [string map {"\\|" "\x01"} [string trim $line]]
    if {[string index $line 0] ne "|" || [string index $line end] ne "|"} {
        return {}
    }
    set cells {}
    foreach cell [split [string range $line 1 end-1] |] {
        lappend cells [string map {"\x01" |} [string trim $cell]]
    }
    return $cells
}

proc read_table {path} {
    set lines [split [string trim [slurp $path "sign-off table"]] \n]
    set columns {Row Limit Worst Unit Where Least Greatest Status}
    if {[cells_of [lindex $lines 0]] ne $columns} {
        error "$path does not start with the sign-off table's header"
    }
    if {![regexp {^(\|---)+\|$} [string trim [lindex $lines 1]]]} {
        error "$path has no rule under its header"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [cells_of $line]
        if {[llength $cells] != 8} {
            error "$path line $number has [llength $cells] cells, not 8"
        }
        set row [dict create]
        foreach column $columns cell $cells {
            dict set row [string tolower $column] $cell
        }
        lappend rows $row
    }
    return $rows
}

# One line of CSV, with quoted fields
proc csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char eq "\"" && [string index $line [expr {$index + 1}]] eq "\""} {
                append field "\""
                incr index
            } elseif {$char eq "\""} {
                set quoted 0
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "an unclosed quote"
    }
    lappend fields $field
    return $fields
}

# Values by row, each a list of where, value, unit and netlist
proc read_values {path} {
    set lines [split [string trim [slurp $path "sign-off values"]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv_fields [string trim $line \r]} fields] || [llength $fields] != 5} {
            error "$path line $number is not five fields"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value] || $where eq ""} {
            error "$path line $number: '$value' at '$where' is not a figure"
        }
        dict lappend values $row [list $where $value $unit $netlist]
    }
    return $values
}

proc read_report {path} {
    set text [slurp $path "sign-off report"]
    if {[catch {::json::json2dict $text} report]} {
        error "$path is not JSON: $report"
    }
    foreach key {verdict figures} {
        if {![dict exists $report $key]} {
            error "$path has no $key"
        }
    }
    return $report
}

# Figures

proc parse_limit {text} {
    set limit [dict create]
    if {$text eq "no limit"} {
        return $limit
    }
    foreach part [split $text ,] {
        if {![regexp {^\s*at (least|most) (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$} $part -> word bar]} {
            error "cannot read the limit '$text'"
        }
        dict set limit [expr {$word eq "least" ? "min" : "max"}] $bar
    }
    return $limit
}

# Distance inside the limit, negative outside, zero with no limit
proc margin {limit value} {
    set margins {}
    if {[dict exists $limit min]} {
        lappend margins [expr {$value - [dict get $limit min]}]
    }
    if {[dict exists $limit max]} {
        lappend margins [expr {[dict get $limit max] - $value}]
    }
    if {![llength $margins]} {
        return 0.0
    }
    return [tcl::mathfunc::min {*}$margins]
}

# The first value of least margin, as the sign-off picks its worst
proc worst {limit pairs} {
    set found {}
    foreach pair $pairs {
        set value [lindex $pair 1]
        if {$found eq "" || [margin $limit $value] < [margin $limit [lindex $found 1]]} {
            set found $pair
        }
    }
    return $found
}

proc figure {value} {
    format %.5g $value
}

# Corner, sample and conditions of a place such as "fast temp=0 vdd=13.4"
proc place {where} {
    set words [split $where]
    set corner [lindex $words 0]
    set sample ""
    set conditions {}
    for {set index 1} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        if {$word eq "sample"} {
            incr index
            set sample [lindex $words $index]
        } elseif {$word ne ""} {
            lappend conditions $word
        }
    }
    return [list $corner $sample [join $conditions]]
}

proc source_of {config spec netlist} {
    set bench [lindex [split [dict get $spec figure] .] 0]
    switch -- $bench {
        model { return model }
        logic { return "RTL simulation" }
        flow { return "routed logic" }
    }
    set drawn [dict get $config drawn]
    if {[dict get $config kind] eq "analog"} {
        return [expr {$netlist eq "schematic" ? "schematic" : "extracted layout"}]
    }
    if {$netlist eq "schematic" && [llength $drawn]} {
        set last [lindex $drawn end]
        set names [expr {[llength $drawn] > 1 ? "[join [lrange $drawn 0 end-1] {, }] and $last" : $last}]
        return "schematic, $names extracted"
    }
    return [expr {$netlist eq "schematic" ? "schematic" : "extracted layout"}]
}

proc status_of {text} {
    if {![regexp {^(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?$} $text -> word - stretch]} {
        error "cannot read the status '$text'"
    }
    set word [dict get {{not measured} open measured reported met met missed missed} $word]
    return [expr {$stretch ne "" ? "$word, stretch" : $word}]
}

# Rows of one configuration, each a list of table cells
proc rows_of {config tables values corners} {
    set name [dict get $config name]
    set specs [dict get $config specs]
    if {[llength $tables] != [llength $specs]} {
        error "$name: the table has [llength $tables] rows and the configuration [llength $specs]"
    }
    set spec_names [lmap spec $specs {dict get $spec name}]
    foreach row_name [dict keys $values] {
        if {$row_name ni $spec_names} {
            error "$name: values.csv holds the row $row_name, which the configuration lacks"
        }
    }

    set rows {}
    foreach table $tables spec $specs {
        set row_name [dict get $spec name]
        if {[dict exists $spec statistic]} {
            error "$name: $row_name is judged by a statistic, which this table does not show"
        }
        set about [expr {[dict exists $spec about] ? [dict get $spec about] : $row_name}]
        if {[dict get $table row] ne $about} {
            error "$name: the table's row '[dict get $table row]' stands where the configuration has $row_name"
        }
        set limit [parse_limit [dict get $table limit]]
        set unit [dict get $table unit]
        set status [status_of [dict get $table status]]
        set pairs [expr {[dict exists $values $row_name] ? [dict get $values $row_name] : {}}]
        if {$status eq "open" && [llength $pairs]} {
            error "$name: $row_name is not measured in the table but has values"
        }
        if {$status ne "open" && ![llength $pairs]} {
            error "$name: $row_name is measured in the table but has no values"
        }

        # Values against the table's own summary
        set conditions {}
        set netlist ""
        if {[llength $pairs]} {
            lassign [worst $limit $pairs] worst_where worst_value
            set numbers [lmap pair $pairs {lindex $pair 1}]
            foreach {column expected} [list worst [figure $worst_value] where $worst_where \
                    least [figure [tcl::mathfunc::min {*}$numbers]] \
                    greatest [figure [tcl::mathfunc::max {*}$numbers]]] {
                if {[dict get $table $column] ne $expected} {
                    error "$name: $row_name gives $column '[dict get $table $column]' in the table and '$expected' in values.csv"
                }
            }
            foreach pair $pairs {
                lassign $pair where value pair_unit netlist
                if {$pair_unit ne $unit} {
                    error "$name: $row_name has the unit '$pair_unit' in values.csv and '$unit' in the table"
                }
                set condition [lindex [place $where] 2]
                if {$condition ne "" && [lsearch -exact $conditions $condition] < 0} {
                    lappend conditions $condition
                }
            }
        }

        # One cell for each corner
        set covered [expr {[dict exists $spec corners] ? [dict get $spec corners] : $corners}]
        set cells {}
        foreach corner $corners {
            set here {}
            set samples 0
            foreach pair $pairs {
                lassign [place [lindex $pair 0]] pair_corner sample
                if {$pair_corner eq $corner} {
                    lappend here $pair
                    incr samples [expr {$sample ne ""}]
                }
            }
            if {![llength $here]} {
                lappend cells [expr {$status eq "open" && $corner in $covered ? "not run yet" : ""}]
                continue
            }
            set numbers [lmap pair $here {lindex $pair 1}]
            if {$samples} {
                lappend cells "[figure [tcl::mathfunc::min {*}$numbers]] to [figure [tcl::mathfunc::max {*}$numbers]], $samples samples"
            } elseif {[llength $here] > 1 && ![dict size $limit]} {
                lappend cells "[figure [tcl::mathfunc::min {*}$numbers]] to [figure [tcl::mathfunc::max {*}$numbers]]"
            } else {
                lappend cells [figure [lindex [worst $limit $here] 1]]
            }
        }

        set label [expr {[dict get $config kind] eq "analog" ? "$name $row_name" : $row_name}]
        if {[llength $conditions]} {
            append label " ([join $conditions {; }])"
        }
        set limit_text [dict get $table limit]
        if {$unit ne "" && $limit_text ne "no limit"} {
            append limit_text " $unit"
        }
        set owner [expr {[string match *.limits.toml [dict get $spec file]] ? "specification" : "project"}]
        lappend rows [list $label $about $limit_text {*}$cells [source_of $config $spec $netlist] $status $owner]
    }
    return $rows
}

# Stress figures printed beside peak_v in each stress and open-electrode run's log
proc stress_rows {results config values} {
    set rows {}
    foreach spec [dict get $config specs] {
        if {![regexp {^(stress|open_electrode)\.peak_v$} [dict get $spec figure] -> bench]} {
            continue
        }
        set row_name [dict get $spec name]
        if {![dict exists $values $row_name]} {
            continue
        }
        foreach pair [dict get $values $row_name] {
            lassign $pair where peak
            set folder [string map {" " _ = _} $where]
            set log [file join $results [dict get $config name] spec $bench $folder run.log]
            set text [slurp $log "stress log"]
            set figures [dict create]
            foreach {- key value} [regexp -all -inline -line {^(peak_v|peak_thin_v|well_forward_v) = (\S+)$} $text] {
                dict set figures $key $value
            }
            foreach {- key device} [regexp -all -inline -line {^stress: (largest on a 5 V device|largest on a 1.8 V device|largest forward bias on a p-well) at (.+)$} $text] {
                dict set figures $key $device
            }
            foreach key {peak_v peak_thin_v well_forward_v {largest on a 5 V device} {largest on a 1.8 V device} {largest forward bias on a p-well}} {
                if {![dict exists $figures $key]} {
                    error "$log does not print '$key'"
                }
            }
            if {[figure [dict get $figures peak_v]] ne [figure $peak]} {
                error "$log gives peak_v = [dict get $figures peak_v], values.csv $peak"
            }
            lappend rows [list "$bench $where" \
                [figure [dict get $figures peak_v]] "`[dict get $figures {largest on a 5 V device}]`" \
                [figure [dict get $figures peak_thin_v]] "`[dict get $figures {largest on a 1.8 V device}]`" \
                [figure [dict get $figures well_forward_v]] "`[dict get $figures {largest forward bias on a p-well}]`"]
        }
    }
    return $rows
}

# Device dimensions summed over a schematic block: gate, MIM and poly resistor area
proc schematic_area {path cell} {
    set text [slurp $path schematic]
    regsub -all {\n\+} $text " " text
    set inside 0
    set gate 0.0
    set capacitor 0.0
    set resistor 0.0
    set junctions 0
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp -nocase {^x} $line]} {
            continue
        }
        set parameters [dict create m 1]
        set model ""
        foreach word [lrange [split $line] 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } elseif {$word ne ""} {
                set model $word
            }
        }
        switch -regexp -matchvar match -- $model {
            {^sky130_fd_pr__[np]fet_} {
                set kind gate
            }
            {^sky130_fd_pr__cap_mim_} {
                set kind capacitor
            }
            {^sky130_fd_pr__res_\w+_po_0p(\d+)$} {
                set kind resistor
                if {![dict exists $parameters w]} {
                    dict set parameters w 0.[lindex $match 1]
                }
            }
            {^sky130_fd_pr__model__parasitic__diode_} {
                incr junctions
                continue
            }
            {^sky130_fd_pr__res_generic_m} {
                continue
            }
            default {
                error "$path: $cell holds '$model', which no area sum knows"
            }
        }
        foreach key {w l m} {
            if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]} {
                error "$path: '$line' gives no numeric $key"
            }
        }
        set area [expr {[dict get $parameters w] * [dict get $parameters l] * [dict get $parameters m]}]
        set $kind [expr {[set $kind] + $area}]
    }
    # A well cell holds only junction models, which take no area of their own
    if {$gate + $capacitor + $resistor == 0} {
        if {$junctions > 0} {
            return {}
        }
        error "$path holds no device of the subcircuit $cell"
    }
    return [list $gate $capacitor $resistor]
}

# Markdown

proc table_text {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# Replace what stands between a section's two markers
proc replace_section {text section body} {
    set begin "<!-- begin generated: $section -->"
    set end "<!-- end generated: $section -->"
    foreach marker [list $begin $end] {
        set count 0
        set start 0
        while {[set found [string first $marker $text $start]] >= 0} {
            incr count
            set start [expr {$found + 1}]
        }
        if {$count != 1} {
            error "the datasheet holds the marker '$marker' $count times, not once"
        }
    }
    set first [expr {[string first $begin $text] + [string length $begin]}]
    set last [expr {[string first $end $text] - 1}]
    if {$last < $first - 1} {
        error "the datasheet's '$section' markers are out of order"
    }
    return "[string range $text 0 [expr {$first - 1}]]\n$body\n[string range $text [expr {$last + 1}] end]"
}

if {[catch {
    set signature "Generated by `make datasheet` (scripts/results_table.tcl) from the $run_name."

    # Read every configuration and its run
    set names {}
    foreach path [lsort [glob -nocomplain [file join $root signoff *.toml]]] {
        if {![string match *.limits.toml $path]} {
            lappend names [file rootname [file tail $path]]
        }
    }
    if {![llength $names]} {
        error "no configuration in [file join $root signoff]"
    }
    set configs {}
    foreach name $names {
        set config [configuration $root $name]
        set folder [file join $results $name]
        dict set config tables [read_table [file join $folder spec table.md]]
        dict set config values [read_values [file join $folder spec values.csv]]
        dict set config report [read_report [file join $folder report.json]]
        lappend configs $config
    }

    # Channel first, then the blocks
    set channel {}
    set blocks {}
    foreach config $configs {
        if {[dict get $config kind] eq "analog"} {
            lappend blocks $config
        } else {
            lappend channel $config
        }
    }
    set configs [concat $channel $blocks]
    set corners {}
    foreach config $configs {
        foreach corner [dict get $config corners] {
            set corner [dict get $corner name]
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
    }

    # Results
    set rows {}
    set verdicts {}
    foreach config $configs {
        puts "results_table: [dict get $config name], [llength [dict get $config tables]] rows"
        lappend rows {*}[rows_of $config [dict get $config tables] [dict get $config values] $corners]
        lappend verdicts "[dict get $config name] SIGNOFF [dict get $config report verdict]"
    }
    set results_body "$signature The verdicts were [join $verdicts {, }].\n\n"
    append results_body [table_text [list Row Figure Limit {*}$corners Source Status {Set by}] $rows]

    # Areas of the drawn blocks from their sign-off, the others from the schematic
    set drawn_rows {}
    set schematic_rows {}
    set well_cells {}
    set totals {0.0 0.0 0.0}
    foreach config $configs {
        if {[dict get $config kind] eq "analog"} {
            foreach cell [dict get $config drawn] {
                set key $cell.area_um2
                if {![dict exists $config report figures $key]} {
                    error "the report of [dict get $config name] gives no $key"
                }
                set path [file join $root [string map [list \{cell\} $cell] [dict get $config schematic]]]
                set gate [lindex [schematic_area $path $cell] 0]
                lappend drawn_rows [list $cell [format %.0f [dict get $config report figures $key]] \
                    "layout, [dict get $config name] sign-off" [format %.0f $gate]]
            }
            continue
        }
        foreach cell [dict get $config cells] {
            if {$cell in [dict get $config drawn]} {
                continue
            }
            set path [file join $root [string map [list \{cell\} $cell] [dict get $config schematic]]]
            set areas [schematic_area $path $cell]
            if {![llength $areas]} {
                lappend well_cells $cell
                continue
            }
            lappend schematic_rows [list $cell {*}[lmap area $areas {format %.0f $area}]]
            set totals [lmap total $totals area $areas {expr {$total + $area}}]
        }
    }
    lappend schematic_rows [list total {*}[lmap total $totals {format %.0f $total}]]
    set area_body "$signature The blocks not yet drawn are summed from their schematics in spice/."
    if {[llength $well_cells]} {
        append area_body " [join $well_cells {, }] hold only well junctions, which have no area of their own."
    }
    append area_body "\n\n"
    if {[llength $drawn_rows]} {
        append area_body [table_text {Block {Area (um2)} Source {MOS gate area in the schematic (um2)}} $drawn_rows]
        append area_body "\n\n"
    }
    append area_body [table_text {Block {MOS gate area (um2)} {MIM capacitor area (um2)} {Poly resistor area (um2)}} $schematic_rows]

    # Stress runs
    set stress {}
    foreach config $configs {
        lappend stress {*}[stress_rows $results $config [dict get $config values]]
    }
    if {![llength $stress]} {
        error "no configuration has a stress row with values"
    }
    set stress_body "$signature\n\n"
    append stress_body [table_text {Run {peak_v (V)} {on} {peak_thin_v (V)} {on} {well_forward_v (V)} {at}} $stress]

    # Write the datasheet in one step
    set text [slurp $datasheet datasheet]
    foreach {section body} [list results $results_body area $area_body stress $stress_body] {
        set text [replace_section $text $section $body]
    }
    set output [open $datasheet.new w]
    puts -nonewline $output $text
    close $output
    file rename -force $datasheet.new $datasheet
    puts "results_table: wrote [llength $rows] rows, [llength $drawn_rows] drawn and\
        [expr {[llength $schematic_rows] - 1}] schematic blocks and [llength $stress] stress runs into $datasheet"
} message]} {
    fail $message
}
