# Worst-case order test: each corner's worst comes first at one corner and last at another
kind = "models"
kit = "sky130"

[[corner]]
name = "typ"
process = "tt"
vdd = 12.8
temp = 37

[[corner]]
name = "slow"
process = "ss"
vdd = 12.2
temp = 0

[[corner]]
name = "fast"
process = "ff"
vdd = 13.4
temp = 85

[library]
cells = ["switch_case"]
schematic = "../../project/spice/{cell}.spice"

[[spec]]
name = "gain"
figure = "trim.gain_mid"
min = 3.96
max = 4.04
at = {cload = ["1p", "4p"]}
about = "gain held on both sides"

[[spec]]
name = "peak"
figure = "stress.peak_v"
max = 5.5
at = {vdd = 13.4, temp = [0, 85]}
unit = "V"
about = "largest voltage on a device"

[[spec]]
name = "slack"
figure = "flow_case.slack_ns"
min = 0
at = {cload = ["1p", "4p"]}
unit = "ns"
about = "slack held from below"
