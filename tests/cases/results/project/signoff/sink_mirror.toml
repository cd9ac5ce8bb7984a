# Sink mirror sign-off
kind = "analog"
kit = "sky130"

# Corners of the specification's limits
[[corner]]
name = "typ"
process = "tt"
vdd = 12.8
temp = 37
params = {vlogic = 1.8}

[[corner]]
name = "slow"
process = "ss"
vdd = 12.2
temp = 0
res = "high"
cap = "high"
params = {vlogic = 1.62}

[[corner]]
name = "fast"
process = "ff"
vdd = 13.4
temp = 85
res = "low"
cap = "low"
params = {vlogic = 1.98}

[library]
cells = ["sink_mirror"]
layout = "build/layout/{cell}.gds"
schematic = "spice/{cell}.spice"

[[cell]]
name = "sink_mirror"
parasitics = "c"

[[bench]]
name = "trim"
deck = "benches/sink_mirror/trim.spice"

[[spec]]
name = "gain"
figure = "trim.gain_mid"
min = 3.96
max = 4.04
about = "sink current over the master's at mid-code with the half step on"

[[spec]]
name = "trim_error"
figure = "trim.trim_error_pct"
max = 0.125
samples = 20
unit = "%"
about = "largest error of a trim step or the half step against its weight, in % of the output"

