# SKY130 biphasic current stimulator channel

This IP is one channel of a biphasic current stimulator for an implantable
neurostimulation chip on SKY130. It delivers up to 496 uA into a 5 kOhm tissue
load from a 12.8 V supply, using only the kit's 5 V (g5v0d10v5) and 1.8 V
devices. Each output switch is a stack of three 5 V devices whose WE-end gate is
moved between the stack rails by the stack's own nodes and the electrode
voltage (dynamic gate biasing), so that no device ever sees more than 5.5 V. At
power-up a successive-approximation loop trims the NMOS sink to the PMOS source
so that the anodic and cathodic phases carry equal charge.

```
 iref ─► bias ─► dac_array (31 x 4 uA) ─► hv_cascode_n ─► pmirror ─┬─ 4x ─► stack_source ─┐
                                                                   └─ 1x ─► hv_cascode_p  │
                                        sink_mirror ◄─────────────────────────┘          ├── we
                                        └─ 4x + trim ─► x ─► stack_sink ──────────────────┤
                      comparator ◄── sense, clamp, preset ◄── x      vret ◄── stack_short ─┘
 clk, code, cathodic, anodic, enable, cal_rst_n ─► logic ─► ls_low, ls_mid, ls_top ─► switches
```

## Results

First cut, simulated on the schematic (every block from its hand-written
subcircuit in spice/, with the logic co-simulated). Nothing is drawn or
extracted yet. Each figure comes from
`signoff sim signoff/stimulator.toml BENCH --corner CORNER --samples N`, run on
2026-12-20 and 2026-12-21 on the design as committed here; the mismatch rows used 20 samples
at typ, the others nominal matching. The CI run of this commit (`.ci/run` in a
clean clone, 2026-12-21, through `signoff run`) gave the same worst figure for
every row. Corners: typ (tt, 12.8 V, 37 C), slow (ss,
12.2 V, 0 C), fast (ff, 13.4 V, 85 C); the stress bench runs at 13.4 V at every
corner.

| row | limit | typ | slow | fast | bench |
|---|---|---|---|---|---|
| charge_mismatch (%) | at most 1 | 0.0493 | 0.0200 | 0.1674 | stim |
| charge_mismatch_mc (%), 20 samples | at most 1 | 0.0145 to 0.1393 | | | stim |
| residual (mV) | at most 15 | 0.294 | 0.127 | 1.563 | stim |
| cal_time (us) | at most 50 | 30.898 | 30.898 | 30.898 | stim |
| overhead (uA) | at most 300, typ | 252.8 | | | stim |
| fullscale (uA) | 486.1 to 505.9 at typ, 471.2 to 520.8 | 495.13 | 494.90 | 495.52 | stim |
| code4_mismatch (%), stretch | at most 1 | 0.3203 | 0.2281 | 0.9541 | stim |
| mismatch_fine (%), stretch | at most 0.3, typ | 0.0493 | | | stim |
| compliance (%) | at most 3 | 0.0076 | 0.0019 | 0.0055 | compliance |
| inl (LSB), 20 samples | at most 0.5 | 0.0375 to 0.1176 | | | inl |
| raw_mismatch (%), 20 samples, reported | none | -0.5743 to 0.7241 | | | inl |
| peak_stress (V), at 13.4 V | at most 5.5 | 5.4994 | 5.6186 (missed) | 5.4311 | stress |
| logic_bench (failed checks) | at most 0 | 0 | | | logic |
| logic_reset (unknown outputs) | at most 0 | 0 | | | logic |
| flow_setup (ns), worst of the kit's ss and ff Liberty | at least 0 | 296.658 | | | flow |
| flow_hold (ns), worst of the kit's ss and ff Liberty | at least 0 | 0.130 | | | flow |
| flow_route (violations) | at most 0 | 0 | | | flow |
| model_charge | | not built | | | |

The logic and flow rows come from `signoff sim signoff/stimulator.toml logic flow`,
run on 2026-12-21. The logic rows are from the RTL in Icarus around the
real-number model of the channel, and the flow rows from the logic routed by
the kit's OpenROAD flow, timed with the wires that OpenRCX extracted from it.
Seven search cases of the logic bench are listed misses in signoff/pending,
because the model's stack dividers move every calibration decision by about a
quarter step.

The trim steps at typ (inl bench, nominal matching) are 0.2524, 0.5041,
1.0071, 2.0111, 4.0136 and 8.0017 % of the output, and the half step
0.1263 %; over the 20 samples the 0.25 % step ranges from 0.2465 to
0.2579 % and the 8 % step from 7.955 to 8.057 %. The stress
bench also prints the largest voltage on a 1.8 V device (1.866 V at typ,
2.049 V at fast, on a DAC buffer) and the least reverse bias of any p-well to
deep n-well junction (-0.072 V at typ and -0.085 V at fast, in the source
level shifter); neither is a row of the specification. The items still open are listed in
signoff/pending, which `make check` prints.

![Electrode current and voltage over the stim bench](doc/plots/stim_typ.png)

The plot is the stim bench at typ on the schematic (calibration, then a
full-scale cycle and a code-4 cycle into the electrode model), from the run
above, drawn by `make plots`.

## Blocks

Each block is one hand-written subcircuit in spice/, named as in the plan. The
channel top (spice/channel.spice) wires them, and spice/logic.spice puts the
SystemVerilog logic of rtl/ into ngspice through d_cosim.

| block | file | what it does |
|---|---|---|
| bias | spice/bias.spice | iref diode, DAC unit and cascode biases, enable gating of the copies |
| dac_array | spice/dac_array.spice | 31 unit current sources of 4 uA on 1.8 V steering, code d0 to d4 |
| hv_cascode_n | spice/hv_cascode_n.spice | holds the DAC summing node low and carries the code current up to the source mirror |
| pmirror | spice/pmirror.spice | source mirror on vh, 4x to the source stack and 1x to the down path |
| hv_cascode_p | spice/hv_cascode_p.spice | carries the 1x copy down to the sink mirror through PMOS cascodes |
| sink_mirror | spice/sink_mirror.spice | sink mirror, 4x to x, six binary trim branches and the half-step branch |
| stack_source | spice/stack_source.spice | three stacked PMOS from psrc to WE |
| stack_sink | spice/stack_sink.spice | three stacked NMOS from WE to x |
| stack_short | spice/stack_short.spice | return short from WE to vret |
| ls_low | spice/ls_low.spice | 1.8 V to vr1 level shifter (trim switches, sink stack) |
| ls_mid | spice/ls_mid.spice | 1.8 V to the vr1-vr2 tier (short drive) |
| ls_top | spice/ls_top.spice | 1.8 V to the vr2-vh tier (source stack) |
| comparator | spice/comparator.spice | calibration comparator with its sense, clamp and preset switches on x |


## Running it

You need the tools listed under Tools. From the project's root:

| command | what it does |
|---|---|
| `make sim` | the main job: the stim bench (calibration, a full-scale cycle and a code-4 cycle) at the typical corner, through `signoff sim` |
| `make check` | the tests: the project's own tests, then `signoff run` whole on every configuration in signoff/, then the open items in signoff/pending |
| `make logic` | the logic testbenches around the model in Icarus, with the reset test, in seconds |
| `make flow` | the logic through the kit's OpenROAD flow for sky130hd, in build/flow, in about 2.5 minutes |

`make sim BENCH=stress CORNER=fast` runs another bench at another corner, and
`make test` runs the project's own tests alone. `make block DECK=benches/blocks/NAME.spice CORNER=typ`
runs a block testbench outside the sign-off.

The sign-off is made by `signoff`, a tool that this project needs and does not
contain. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is listed, with its reason, in
signoff/pending, which `make check` prints.

## Tools

| tool | version used |
|---|---|
| signoff | as installed on the machine |
| ngspice | 45, with XSPICE d_cosim |
| Icarus Verilog | 13 |
| OpenROAD, Yosys | 26Q2 and 0.69, for the flow |
| OpenROAD-flow-scripts | under FLOW_HOME (default /opt/orfs/flow) |
| Tcl | 8.6 |
| SKY130A PDK | under PDK_ROOT (default /opt/pdk) |
| gnuplot | 6, for `make plots` only |

.ci/run installs Tcl and make from Debian's packages when they are missing, and
fails when one of the other tools is not on PATH.
