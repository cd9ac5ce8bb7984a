# Channel sign-off, two test cells beside the drawn blocks
include = "signoff/stimulator.limits.toml"

[library]
cells = [
    "mirror_case",
    "dac_array",
    "sink_mirror",
