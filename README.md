# SKY130 biphasic current stimulator channel

This IP is one channel of a biphasic current stimulator for an implantable
neurostimulation chip on SKY130. It delivers up to 496 uA into a 5 kOhm tissue
load from a 12.8 V supply, using only the PDK's 5 V (g5v0d10v5) and 1.8 V
devices. Each output switch is a stack of three 5 V devices whose WE-end gate
follows the electrode (dynamic gate biasing), so that no device sees more than
5.5 V. At power-up a successive-approximation search trims the NMOS sink to the
PMOS source, so that the anodic and cathodic phases carry equal charge.

```
 iref ─► bias ─► dac_array (31 x 4 uA) ─► hv_cascode_n ─► pmirror ─┬─ 4x ─► stack_source ─┐
                                                                   └─ 1x ─► hv_cascode_p  │
                                        sink_mirror ◄─────────────────────────┘          ├── we
                                        └─ 4x + trim ─► x ─► stack_sink ──────────────────┤
                      comparator ◄── sense, clamp, preset ◄── x      vret ◄── stack_short ─┘
 clk, code, cathodic, anodic, enable, cal_rst_n ─► logic ─► ls_low, ls_mid, ls_top ─► switches
```

The [datasheet](doc/datasheet.md) gives the pins, the supply rules, the
calibration procedure, the phase timing, every result with its corner and
source, the curves and the area.

## Results

In the CI run of commit f2649b5 (2026-12-22, 17 minutes on 8 cores),
`signoff run` ended SIGNOFF PASS for the DAC array, the sink mirror and the
three output stacks, and SIGNOFF OPEN for the channel: every row of the
specification is met, and two of the project's own rows stand open in
signoff/pending with their reasons (the short's p-well junction goes up to
0.171 V forward, against 0.1 V, after a fast WE rise into an open electrode). The
table gives the worst figure over the three corners, or over 20 mismatch
samples at typ where it says so. The channel's figures come from the
schematic with the DAC array, the sink mirror and the three output stacks
extracted, the model's from the real-number model against those
transistors, the logic's from RTL simulation in Icarus and the flow's from
the routed logic. The datasheet's Results section gives every row at every
corner.

| Row | Worst | Limit |
|---|---|---|
| charge mismatch after calibration | 0.039 %, and 0.22 % over 20 samples | 1 % |
| residual electrode voltage | 0.89 mV | 15 mV |
| calibration time | 30.9 us | 50 us |
| compliance, 5 kOhm against 1 kOhm | 0.058 % | 3 % |
| peak stress at 13.4 V, and at 13.4 V and 0 C | 5.37 V, 5.34 V | 5.5 V |
| peak stress, open electrode, and with the rails 0.1 V off at 0 C | 5.33 V, 5.41 V | 5.5 V |
| 1.8 V devices above the logic supply | 18.2 mV | 50 mV |
| p-well forward bias, and with the electrode open (open items) | 0.171 V, 0.101 V | 0.1 V |
| output INL, 20 samples | 0.19 LSB | 0.5 LSB |
| supply current beyond the load, typ | 253.5 uA | 300 uA |
| full-scale current | 494.7 to 495.1 uA | 471.2 to 520.8 uA |
| model against transistors, charge per phase | 0.079 % | 2 % |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 |
| setup and hold slack at slow and fast, 5 % derate | 296.66 ns, 0.130 ns | at least 0 |
| routing violations | 0 | 0 |
| output stacks' WE-end gate on a 10 ns edge, in % of the DC ratio (source, sink, short) | 102.2 to 102.7, 101.7 to 109.1, 109.8 to 112.9 | 95 to 105, 98 to 110, 109 to 121 |

## Running it

You need the tools listed under Tools. From the project's root:

| Command | What it does |
|---|---|
| `make sim` | the main job: the stim bench (power-up, calibration, a full-scale cycle and a code-4 cycle) at the typical corner through `signoff sim`, about 3 minutes |
| `make check` | the tests: the project's own tests, then `signoff run` whole on every configuration in signoff/, then the open items |

`make sim BENCH=stress CORNER=fast` runs another bench at another corner,
once for each condition that the bench's rows name: the stress bench at fast
runs at 13.4 V and again at 13.4 V and 0 C, and the open-electrode bench also with
the rails off by their tolerance.
`make block BENCH=NAME_tb CORNER=typ` runs the block testbench
benches/blocks/NAME_tb.spice outside the sign-off. `make help` lists every
target. The PDK is taken from PDK_ROOT, /opt/pdk unless you set it (for
example `export PDK_ROOT=/path/to/pdk`).

The sign-off is made by `signoff`, a tool that this project needs and does not
contain. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is listed, with its reason, in
signoff/pending, which `make check` prints. The drawn blocks (dac_array,
sink_mirror, stack_source, stack_sink and stack_short) are simulated from
their extracted layouts in every channel bench, and a run's last line names
the blocks that it took from their schematics. Its row lines say "met on the
schematic" whenever any block is a schematic.

## Views

| View | Folder | Contents |
|---|---|---|
| schematic | spice/ | one hand-written subcircuit for each block, and the channel top |
| layout | layout/ | the Magic scripts that draw the DAC array, the sink mirror and the three output stacks |
| RTL | rtl/ | the calibration sequencer, the phase sequencer and the co-simulation wrapper |
| model | model/ | the real-number SystemVerilog model, around the RTL |
| benches | benches/ | the channel benches, the model and logic benches, the block testbenches in benches/blocks/ and the drawn blocks' benches |
| flow | flow/ | the OpenROAD flow of the logic on sky130hd |
| sign-off | signoff/ | the configurations that `signoff` judges, and the open items |

## Tools

| Tool | Version used |
|---|---|
| signoff | as installed on the machine |
| ngspice | 45, with XSPICE d_cosim |
| Icarus Verilog | 13 |
| Tcl | 8.6, with tcllib for the datasheet tables |
| Magic | 8.3, layout and extraction |
| Netgen | 1.5, LVS |
| KLayout | 0.30, DRC and the layout plots |
| OpenROAD, Yosys and OpenROAD-flow-scripts | as installed (FLOW_HOME, default /opt/orfs/flow), for the flow bench |
| SKY130A PDK | under PDK_ROOT (default /opt/pdk) |
| gnuplot | 6, for `make plots` only |

.ci/run installs Tcl, tcllib and make from Debian's packages when they are
missing, and fails when one of the other tools is not on PATH.
