# Channel sign-off, three test cells beside the drawn blocks
include = "signoff/stimulator.limits.toml"

[library]
cells = [
    "mirror_case",
    "dac_array",
    "sink_mirror",
    "switch_case",
    "wells_case",
]
schematic = "spice/{cell}.spice"

[[cell]]
name = "dac_array"
layout = "build/layout/dac_array.gds"
parasitics = "c"

[[cell]]
name = "sink_mirror"
layout = "build/layout/sink_mirror.gds"
parasitics = "c"

[[bench]]
name = "stim"
deck = "benches/stim.spice"

[[spec]]
name = "cal_decisions"
figure = "cal.wrong_decisions"
max = 0
about = "trim bits kept against the sign of the node's drift by more than 20 mV, logic delay 10 ns"
