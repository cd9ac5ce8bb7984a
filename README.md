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

Every figure below comes from the CI run of commit 998d83c (`.ci/run` in a
clean clone on 2026-12-21, `signoff run` whole on each configuration in
signoff/). The channel's rows simulate the schematic of every block, with the
logic co-simulated, except the DAC array and the sink mirror, which are drawn
and simulated from their extracted layouts (capacitance only). The rows of the
dac_array and sink_mirror configurations simulate those blocks alone, from
their extracted layouts. Corners: typ (tt, 12.8 V, 37 C), slow (ss, 12.2 V,
0 C), fast (ff, 13.4 V, 85 C); the stress rows run at 13.4 V. The mismatch rows
use 20 fixed-seed samples at typ.

| row | limit | typ | slow | fast |
|---|---|---|---|---|
| charge_mismatch (%) | at most 1 | 0.0029 | 0.0234 | 0.035 |
| charge_mismatch_mc (%), 20 samples | at most 1 | 0.0131 to 0.2279 | | |
| raw_mismatch (%), 20 samples, reported only | none | -0.9166 to 0.3171 | | |
| residual (mV) | at most 15 | 0.211 | 0.619 | 0.241 |
| cal_time (us) | at most 50 | 30.898 | 30.898 | 30.898 |
| compliance (%) | at most 3 | 0.0289 | 0.0255 | 0.034 |
| peak_stress (V), 13.4 V | at most 5.5 | 5.3018 | 5.3498 | 5.2939 |
| peak_stress_cold (V), 13.4 V, 0 C | at most 5.5 | 5.3271 | | 5.3427 |
| inl (LSB), 20 samples | at most 0.5 | 0.0252 to 0.1037 | | |
| overhead (uA) | at most 300, typ | 253.52 | | |
| fullscale (uA) | 486.1 to 505.9 at typ, 471.2 to 520.8 | 494.97 | 494.78 | 495.13 |
| code4_mismatch (%), stretch | at most 1 | 0.0822 | 0.1538 | 0.0233 |
| mismatch_fine (%), stretch | at most 0.3, typ | 0.0029 | | |
| cal_decisions, logic delay 10 ns | 0 | 0 | 0 | 0 |
| bias_settle (us) | at most 4 | 0.829 | 0.801 | 0.866 |
| clamp_overshoot (mV) | at most 100 | 9.413 | 9.473 | 9.651 |
| preset_error (mV) | at most 10 | 1.146 | 1.239 | 1.125 |
| preamp_hysteresis (mV) | at most 1 | 0 | 0 | 0 |
| dac_array unit_inl (LSB), 20 samples, extracted layout | at most 0.25 | 0.0161 to 0.0885 | | |
| sink_mirror gain, extracted layout | 3.96 to 4.04 | | 3.9937 to 3.9947 over the corners | |
| sink_mirror trim_error (% of output), 20 samples, extracted layout | at most 0.125 | 0.0454 to 0.0713 | | |
| model_charge, logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | not built | | |

The last rows from cal_decisions on are the project's own (start-up,
settling and comparator timing of the calibration path, and one row on each
drawn block). Both drawn blocks pass DRC and LVS in their configurations, and
the planted faults (the comparator's inputs swapped, and a trim branch of the
sink mirror left open in its layout) are caught. In the same run the spec
group of the channel took 681 s on 8 cores and one stim run at typ 80 s on one
thread.

Over the 20 samples of the inl bench the 0.25 % trim step measures 0.208 to
0.214 % of the output in the channel, the 8 % step 7.935 to 8.092 % and the
half step 0.101 to 0.102 %. The stim bench also prints the peak current at a
phase onset over the phase's nominal level (2.08 at code 31 and 6.82 at code 4
at typ, at most 2.07 and 7.18 at the other corners). The stress bench prints
the largest voltage on a 1.8 V device (1.88 V at typ, 2.07 V at fast, on a DAC
buffer) and the least reverse bias of any p-well junction (0.208 V forward for
about a nanosecond at fast, at the start of the supply ramp). Neither is a row
of the specification. The items still open are listed in signoff/pending,
which `make check` prints.

![Electrode current and voltage over the stim bench](doc/plots/stim_typ.png)

The plot is the stim bench at typ from the run above (calibration, then a
full-scale cycle and a code-4 cycle into the electrode model), schematic with
the drawn blocks extracted, drawn by `make plots`.

The DAC array and the sink mirror as drawn by their Magic scripts:

![DAC array layout](doc/plots/dac_array_layout.png)
![Sink mirror layout](doc/plots/sink_mirror_layout.png)

## Blocks

Each block is one hand-written subcircuit in spice/. The DAC array and the
sink mirror are also drawn, each by one Magic script in layout/ from the
PDK's device generators, and the channel benches simulate their extracted
layouts. The channel top (spice/channel.spice) wires them, and spice/logic.spice puts the
SystemVerilog logic of rtl/ into ngspice through d_cosim.

| block | file | what it does |
|---|---|---|
| bias | spice/bias.spice | iref diode, DAC unit and cascode biases, enable gating of the copies |
| dac_array | spice/dac_array.spice, layout/dac_array.tcl | 31 unit current sources of 4 uA on 1.8 V steering, code d0 to d4 |
| hv_cascode_n | spice/hv_cascode_n.spice | holds the DAC summing node low and carries the code current up to the source mirror |
| pmirror | spice/pmirror.spice | source mirror on vh, 4x to the source stack and 1x to the down path |
| hv_cascode_p | spice/hv_cascode_p.spice | carries the 1x copy down to the sink mirror through PMOS cascodes |
| sink_mirror | spice/sink_mirror.spice, layout/sink_mirror.tcl | sink mirror, 4x to x, six binary trim branches and the half-step branch |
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

`make sim BENCH=stress CORNER=fast` runs another bench at another corner, and
`make test` runs the project's own tests alone. `make layout` draws the two
blocks into build/layout, and `make block BENCH=NAME_tb CORNER=typ` runs the
block testbench benches/blocks/NAME_tb.spice outside the sign-off. `make help`
lists every target.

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
| Tcl | 8.6 |
| Magic | 8.3, layout and extraction |
| Netgen | 1.5, LVS |
| KLayout | 0.30, DRC and the layout plots |
| SKY130A PDK | under PDK_ROOT (default /opt/pdk) |
| gnuplot | 6, for `make plots` only |

.ci/run installs Tcl and make from Debian's packages when they are missing, and
fails when one of the other tools is not on PATH.
