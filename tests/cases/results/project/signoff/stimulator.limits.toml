# Channel limits, a few rows of the real ones
kind = "models"
kit = "sky130"

[models]
no_liberty = "an analog channel"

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
params = {vlogic = 1.62}

[[corner]]
name = "fast"
process = "ff"
vdd = 13.4
temp = 85
params = {vlogic = 1.98}

[[spec]]
name = "charge_mismatch"
figure = "stim.charge_mismatch_pct"
max = 1.0
unit = "%"
about = "anodic against cathodic charge at code 31 after calibration"

[[spec]]
name = "charge_mismatch_mc"
figure = "stim.charge_mismatch_pct"
max = 1.0
samples = 20
unit = "%"
about = "the same over mismatch samples at the typical corner"

[[spec]]
name = "raw_mismatch"
figure = "inl.raw_mismatch_pct"
stretch = true
samples = 20
unit = "%"
about = "source against sink current at code 31 before calibration, reported only"

[[spec]]
name = "peak_stress"
figure = "stress.peak_v"
max = 5.5
at = {vdd = 13.4}
unit = "V"
about = "largest voltage between two terminals of a stack device"

[[spec]]
name = "fullscale_typ"
figure = "stim.fullscale_ua"
min = 486.1
max = 505.9
unit = "uA"
corners = ["typ"]
reason = "the main function is held tighter at the typical corner alone"
about = "full-scale phase current, 496 uA within 2 %"

[[spec]]
name = "model_charge"
figure = "model.charge_error_pct"
max = 2.0
unit = "%"
about = "model against transistors, full-scale charge per phase"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["typ"]
reason = "the logic bench runs once"
about = "self-checking bench of the logic around the model"

[[spec]]
name = "code4_mismatch"
figure = "stim.code4_mismatch_pct"
max = 1.0
stretch = true
unit = "%"
about = "mismatch at code 4 after calibration at code 31"
