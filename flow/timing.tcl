# Worst slack of the routed logic

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Apply the wires that OpenRCX extracted from the routed layout to both corners
read_spef $::env(RESULTS_DIR)/6_final.spef

# Print setup and hold slack of each corner in ns
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    foreach {check min_max} {setup max hold min} {
        set slack [expr {[sta::worst_slack_scene $scene $min_max] * 1e9}]
        puts [format "slack %s %s %.4f" $corner $check $slack]
    }
}
