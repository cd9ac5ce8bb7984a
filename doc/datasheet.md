# SKY130 biphasic current stimulator channel

The channel drives one working electrode (WE) with biphasic current pulses of
up to 496 uA against a return electrode held at half the supply. It runs from a
12.2 to 13.4 V supply and is built from the SKY130 PDK's 5 V (g5v0d10v5) and
1.8 V devices only. The cathodic phase is sunk by an NMOS mirror and the
anodic phase sourced by a PMOS mirror, each through a stack of three 5 V
devices whose WE-end gate follows the electrode (dynamic gate biasing), so no
device sees more than 5.5 V. A third stack shorts WE to the return rail after
every cycle. At power-up a successive-approximation search trims the sink
against the source, so that both phases carry the same charge.

```
 iref ─► bias ─► dac_array (31 x 4 uA) ─► hv_cascode_n ─► pmirror ─┬─ 4x ─► stack_source ─┐
                                                                   └─ 1x ─► hv_cascode_p  │
                                        sink_mirror ◄─────────────────────────┘          ├── we
                                        └─ 4x + trim ─► x ─► stack_sink ──────────────────┤
                      comparator ◄── sense, clamp, preset ◄── x      vret ◄── stack_short ─┘
 clk, code, cathodic, anodic, enable, cal_rst_n ─► logic ─► ls_low, ls_mid, ls_top ─► switches
```

A 5-bit current-steering DAC sets a reference of 4 uA a step. The reference is
carried up to the PMOS mirror on vh, whose 4x output feeds the source stack,
and a 1x copy comes back down to the NMOS mirror, whose 4x output with a 6-bit
trim feeds the sink stack. The level shifters move the logic's 1.8 V controls
to the tier of each switch. The DAC array, the sink mirror and the three
output stacks are drawn in Magic, and every other block is a schematic.

## Pins

| Pin | Direction | Domain | Level | Function |
|---|---|---|---|---|
| vh | supply | high voltage | 12.2 to 13.4 V, 12.8 V nominal | high-voltage supply |
| vr2 | supply | high voltage | 2 vh / 3 | upper stack rail |
| vr1 | supply | high voltage | vh / 3 | lower stack rail |
| vret | inout | high voltage | vh / 2 | return rail, shared with the return electrode |
| vdd | supply | logic | 1.62 to 1.98 V, 1.8 V nominal | logic, level shifter and comparator supply |
| vss | supply | ground | 0 V | ground |
| iref | input | analog | 4 uA into the pin | reference current |
| clk | input | logic | 1.8 V CMOS, 1 MHz | calibration and sequencer clock |
| enable | input | logic | 1.8 V CMOS, high active | biases the channel |
| cal_rst_n | input | logic | 1.8 V CMOS, low active | calibration reset, whose release starts calibration |
| cathodic | input | logic | 1.8 V CMOS, high active | cathodic phase request |
| anodic | input | logic | 1.8 V CMOS, high active | anodic phase request |
| code[4:0] | input | logic | 1.8 V CMOS | amplitude, 16 uA a step at the electrode |
| we | inout | high voltage | vss to vh | working electrode |
| cal_done | output | logic | 1.8 V CMOS | calibration finished |

The logic registers every input on the rising edge of clk. cal_rst_n and
enable each pass through a two-stage synchroniser, which asserts at once and
releases on the second edge. The testbenches drive the logic
inputs through 1 kOhm with 5 ns edges, changing on falling clock edges, and
iref from a source of 100 MOhm and 5 pF.

## Supplies and limits

The stack rails must track the supply at all times, power-up and power-down
included: vr1 within 0.1 V of vh / 3, vr2 within 0.1 V of 2 vh / 3, and vret
within 0.1 V of vh / 2. Each stack device stays within 5.5 V only because its
tier is a third of vh, and nothing on the chip can hold off a stiff rail that
is sequenced wrongly. The tolerance is what the open-electrode bench shows the
design to hold at every corner and 0 C (row rail_tolerance), with vr1 0.1 V
low and vr2 and vret 0.1 V high, which widens the middle tier, where the
largest peaks sit. A 0.3 V error put 5.91 V on the short's hold-plate switch
at fast, 13.4 V and 0 C (stress bench on the channel before
the output stacks were drawn; design notes, Rail tolerance of 0.3 V). The
testbenches derive all three rails from the vh source through 10 Ohm and
100 nF each, and ramp the supply up and down over 100 us (stress bench), or up
over 40 us (open-electrode bench) or 5 us (stim bench). No other sequence has been
simulated.

| Quantity | Minimum | Maximum | Note |
|---|---|---|---|
| vh | 12.2 V | 13.4 V | the stress rows are simulated at 13.4 V |
| vdd | 1.62 V | 1.98 V | |
| rail error against its fraction of vh | -0.1 V | 0.1 V | vr1, vr2 and vret, at all times |
| we | vss | vh | |
| voltage between two terminals of a 5 V device | | 5.5 V | held by the design, see Stress |
| temperature | 0 C | 85 C | |
| clk frequency | | | 1 MHz, the only frequency simulated |

## Power-up and calibration

You power the channel up as follows:

1. Ramp vh with the three rails tracking it, and bring up vdd, iref and clk.
   The clock must run whenever the channel is enabled.
2. Hold cal_rst_n low and raise enable. Keep the electrode disconnected from
   WE, because any current into WE during calibration shifts the trim.
3. Release cal_rst_n. Calibration starts once both enable and cal_rst_n have
   passed their synchronisers, and it counts its settling time from the later
   of the two.
4. Wait for cal_done. It rises on the 31st rising clock edge after the
   release (30.9 us at 1 MHz in the stim bench of the CI run of commit
   9d70611, schematic with the drawn blocks extracted), within the 50 us that the
   specification allows. Then connect the electrode and start stimulating.

During calibration the channel runs at code 31 whatever the code pins say,
and the phase pins are ignored. The sequence is given below in clocks, as the
RTL counts them.

| Step | Clocks | What happens |
|---|---|---|
| synchronise cal_rst_n | 2 | |
| start | 1 | leave the idle state |
| settle | 4 | WE shorted to vret for 2 clocks, then sink, clamp and preset on, and the source on in the last clock |
| each of 6 trim bits, from t5 down | 4 | set the bit and preset, integrate for 2 clocks, strobe the comparator and keep or clear the bit |

The edge that ends the last decision turns the source, sink, sense and clamp
off, holds the trim, turns the half step on and raises cal_done.

While calibrating, source and sink both drive node x, and WE through the sink
stack. A clamp holds x between about 1.0 and 2.0 V, so WE stays near that
level too. The search keeps a bit when the node rises, because a higher trim
adds sink current. A half-step branch (0.125 % of the output) is off during
every decision and on from the end of the search, so the result rounds to the
nearest step.

Only cal_rst_n clears the trim and cal_done. To calibrate again, disconnect
the electrode, pull cal_rst_n low (the stress bench holds it low for 2 us) and
release it. If enable falls during a search, the search restarts from
mid-code when enable returns. If enable falls after cal_done, the trim is kept
and no new search starts.

## Amplitude

The electrode current is 16 uA times the code, 496 uA at code 31. The code is
registered on every rising clock edge, so a change reaches the output one clock
later, during a phase too. Change the code between cycles. The stim bench
changes it 10 us before the next phase, and no shorter interval has been
simulated.

## Stimulation cycle

A phase runs while its pin is high. The logic registers the phase pins on clk
and drives the stack one clock later, so each phase starts and ends two rising
clock edges after its pin changes, and it lasts as long as the pin is high.
The specification's cycle is cathodic first: 100 us cathodic, a gap of 20 us,
100 us anodic, and then the short until the 400 us period ends. The sequencer
pairs the two phases in either order.

The short closes 10 clocks after the second phase of a cycle ends and opens one
clock before the next drive starts. It never closes in the gap between the two
phases. If a new phase starts within those 10 clocks, the short is skipped for
that cycle. After calibration the short stays open until a cycle has run.

Phases are paired by the sequencer, so keep at least one clock between the two
phases of a cycle. As the RTL is written, two phases with no clock between
them are seen as one long first phase.

### Special cases

A lone phase. If no second phase starts within 40 clocks of the end of the
first, the sequencer ends the cycle, closes the short and pairs the next phases
afresh. The charge of a lone phase is not balanced by the channel, and the
short then returns WE to vret.

Both phase pins high. The channel treats this as idle: neither stack is driven,
and a phase in progress ends.

Enable low. The bias copies are cut and neither stack is driven. The short is
driven by the sequencer alone and is not gated by enable.

An open electrode. With the tissue open (1 GOhm in the open-electrode bench), a phase
drives WE to a rail within tens of nanoseconds and holds it there: to vh in an
anodic phase, to vss in a cathodic one. The stacks keep every device within
5.5 V while WE sits at either rail and on the edges to it (5.33 V at most, at
slow), and the short returns WE to vret 40 clocks after the lone phase. The
p-well junctions go at most 0.039 V forward at typ and slow, but the
short's p-well goes 0.101 V forward at fast, against the 0.1 V of row
open_electrode_wells, which stands open. These figures are from the CI run
named under Results, on the schematic with the drawn blocks extracted. The
rows open_electrode_stress and open_electrode_wells judge it.

The logic bench (`make logic`, and the row logic_bench) runs these cases on
the RTL around the real-number model in Icarus: the short's delay after the
second phase and its opening before the drive, the short open in every gap, a
lone phase, both pins high, enable low before, during and after a search,
cal_rst_n pulled low mid-phase and mid-search, and the search itself at 80
source-to-sink errors across the trim range. The transistor benches run only
the normal sequence, a second calibration, an open electrode (stress bench)
and lone phases into an open electrode (open-electrode bench).

## Real-number model

For chip-level simulations the channel has a real-number SystemVerilog model,
model/stim_model.sv, with the pins of the channel but for the supplies, iref
and we. It instantiates the channel's own logic (rtl/) unchanged around
model/channel_model.sv, which steps every 10 ns. The input electrode_on
connects the bench's electrode model (10 MOhm and 100 nF at each electrode,
tissue_kohm between them) to WE, as the testbenches' switch does. The model
computes the DAC current per code, the source and sink gains with the six trim
branches and the half step, the calibration node's drift with its clamp and
preset, the comparator's decision, and the electrode charge and residual of
each phase. The variables u_channel.i_we_ua (electrode current, positive when
the source drives), we_v, x_v, i_source_ua and i_sink_ua can be probed by
hierarchical name.

| Parameter | Default | Meaning |
|---|---|---|
| unit_ua | 4.0 | DAC unit current (uA) |
| source_gain | 4.0 | source current over DAC current |
| sink_error | 0.0 | sink against source with the trim at 32 and the half step on |
| base_weight, weight_t0 to weight_t5, half_weight | 0.91875, 0.0025 to 0.08, 0.00125 | sink base, trim branches and half step, as shares of 4x |
| node_pf | 5.0 | calibration node and WE with the electrode off (pF) |
| vcm_v, comp_offset_mv | 1.5, 0 | preset level, and the comparator's trip point above it |
| vh_v, tissue_kohm | 12.8, 5.0 | supply (vret is half of it), and the tissue between the electrodes |

The model leaves out the outputs' compliance and output resistance, the
switching charge at the phase edges and the comparator's noise. The model
bench (row model_charge) takes the parameters from block simulations at each
corner, runs the model's calibration and a code-31 cycle, and compares each
phase's charge with a transistor cycle at the same trim. `make model-records`
runs the model over every code and 1000 mismatch draws, and writes
doc/model_records.rst.

## Logic and flow

The logic (rtl/stim_ctrl.sv and the three modules under it) goes through the
PDK's stock OpenROAD flow on sky130hd by `make flow` (flow/), timed at the
slow and fast Liberty corners with a 5 % derate and the wires that OpenRCX
extracts from the routed block. The Liberty corners are ss_n40C_1v60 and
ff_100C_1v95. Its figures are in the results (rows flow_setup, flow_hold and
flow_route). In a run of `signoff sim signoff/stimulator.toml flow` on
2026-12-21 the routed logic had a cell area of 2853 um2 at 39 % utilisation.
The flow's outputs stay in build/.

## Results

The table below is generated from the tables that `signoff run` leaves for
each configuration. Each figure is the worst at its corner, or the range over
the mismatch samples (20 fixed seeds at typ). The corners are typ (tt, 12.8 V,
37 C), slow (ss, 12.2 V, 0 C, high resistors and capacitors) and fast (ff,
13.4 V, 85 C, low resistors and capacitors), with vdd at 1.8, 1.62 and
1.98 V. A row whose name carries a condition in parentheses is simulated at
that condition at each corner. The channel's rows simulate the schematic of
every block, with the logic co-simulated, except the DAC array, the sink
mirror and the three output stacks, which are simulated from their extracted
layouts (capacitance only), with their well junctions beside them. The rows
of the drawn blocks simulate each block alone, from its extracted layout. A stretch row is printed and gates nothing, and a row
marked open is listed with its reason in the project's open items.

<!-- begin generated: results -->
Generated by `make datasheet` (scripts/results_table.tcl) from the CI run of commit f2649b5, 2026-12-22. The verdicts were stimulator SIGNOFF OPEN, dac_array SIGNOFF PASS, sink_mirror SIGNOFF PASS, stack_short SIGNOFF PASS, stack_sink SIGNOFF PASS, stack_source SIGNOFF PASS.

| Row | Figure | Limit | typ | slow | fast | Source | Status | Set by |
|---|---|---|---|---|---|---|---|---|
| charge_mismatch | anodic against cathodic charge at code 31 after calibration | at most 1 % | 0.0109 | 0.0387 | 0.0183 | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met | specification |
| charge_mismatch_mc | the same over mismatch samples at the typical corner | at most 1 % | 0.0182 to 0.215, 20 samples |  |  | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met | specification |
| raw_mismatch | source against sink current at code 31 before calibration, reported only | no limit | -0.6371 to 0.4946, 20 samples |  |  | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | reported, stretch | specification |
| residual | electrode voltage after one full-scale cycle, before the short | at most 15 mV | 0.431 | 0.89 | 0.036 | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met | specification |
| cal_time | reset release to calibration done | at most 50 us | 30.898 | 30.9 | 30.9 | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met | specification |
| compliance | code-31 current into 5 kOhm against 1 kOhm | at most 3 % | 0.0495 | 0.0483 | 0.0583 | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met | specification |
| peak_stress (vdd=13.4) | largest voltage between two terminals of a stack device | at most 5.5 V | 5.3393 | 5.3689 | 5.2871 | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met | specification |
| inl | output INL over mismatch samples | at most 0.5 LSB | 0.0391 to 0.1858, 20 samples |  |  | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met | specification |
| overhead | supply current beyond the load current, cycle average at code 31 | at most 300 uA | 253.52 |  |  | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met | specification |
| fullscale_typ | full-scale phase current, 496 uA within 2 % | at least 486.1, at most 505.9 uA | 494.93 |  |  | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met | specification |
| fullscale | full-scale phase current, 496 uA within 5 % | at least 471.2, at most 520.8 uA | 494.93 | 494.73 | 495.08 | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met | specification |
| model_charge | model against transistors, full-scale charge per phase | at most 2 % | 0.0752 | 0.0786 | 0.0667 | model | met | specification |
| logic_bench | self-checking bench of the logic around the model | at most 0 | 0 |  |  | RTL simulation | met | specification |
| logic_reset | outputs unknown after reset in Icarus | at most 0 | 0 |  |  | RTL simulation | met | specification |
| flow_setup | worst setup slack at slow and fast with a 5 % derate | at least 0 ns | 296.66 |  |  | routed logic | met | specification |
| flow_hold | worst hold slack at slow and fast with a 5 % derate | at least 0 ns | 0.1302 |  |  | routed logic | met | specification |
| flow_route | violations after detailed routing | at most 0 | 0 |  |  | routed logic | met | specification |
| code4_mismatch | mismatch at code 4 after calibration at code 31 | at most 1 % | 0.1895 | 0.2424 | 0.1041 | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met, stretch | specification |
| mismatch_fine | charge mismatch after calibration | at most 0.3 % | 0.0109 |  |  | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met, stretch | specification |
| peak_stress_cold (temp=0 vdd=13.4) | largest voltage between two terminals of a stack device, at 13.4 V and 0 C | at most 5.5 V | 5.3413 |  | 5.303 | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met | project |
| well_forward (vdd=13.4) | largest forward bias of a p-well junction to its deep n-well | at most 0.1 V | 0.090047 | 0.082216 | 0.17106 | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | missed | project |
| well_forward_cold (temp=0 vdd=13.4) | largest forward bias of a p-well junction to its deep n-well, at 0 C | at most 0.1 V | 0.087234 |  | 0.095177 | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met | project |
| thin_overshoot (vdd=13.4) | largest voltage between two terminals of a 1.8 V device, above the corner's logic supply | at most 50 mV | 11.385 | 18.157 | 7.0344 | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met | project |
| thin_overshoot_cold (temp=0 vdd=13.4) | largest voltage between two terminals of a 1.8 V device above the logic supply, at 0 C | at most 50 mV | 13.552 |  | 8.6286 | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met | project |
| open_electrode_stress (vdd=13.4) | largest voltage between two terminals of a device, lone phases into an open electrode | at most 5.5 V | 5.206 | 5.3273 | 5.1586 | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met | project |
| open_electrode_wells (vdd=13.4) | largest forward bias of a p-well junction, lone phases into an open electrode | at most 0.1 V | 0.038767 | 0.0098735 | 0.10125 | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | missed | project |
| rail_tolerance (rail_error=0.1 temp=0 vdd=13.4) | largest voltage between two terminals of a device, open electrode, vr1 0.1 V low and vr2 0.1 V high, at 0 C where the margin is least | at most 5.5 V | 5.3766 | 5.4073 | 5.3957 | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met | project |
| cal_decisions | trim bits kept against the sign of the node's drift by more than 20 mV, logic delay 10 ns | at most 0 | 0 | 0 | 0 | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met | project |
| bias_settle | source mirror gate within 5 mV of its level after enable, inside the calibration's four settling clocks | at most 4 us | 0.81861 | 0.79888 | 0.86261 | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met | project |
| clamp_overshoot | calibration node past its clamp level when 50 uA rails it either way | at most 100 mV | 9.493 | 9.483 | 9.684 | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met | project |
| preset_error | calibration node against vcm at the end of a 1 us preset from either clamp | at most 10 mV | 1.2457 | 1.2958 | 1.2206 | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met | project |
| preamp_hysteresis | comparator preamplifier with its cross-coupled load, input swept up and down through vcm | at most 1 mV | 0 | 0 | 0 | schematic, dac_array, sink_mirror, stack_source, stack_sink and stack_short extracted | met | project |
| model_mismatch | anodic against cathodic charge of the model's code-31 cycle after its own calibration | at most 1 % | 0.0269 | 0.0116 | 0.0444 | model | met | project |
| dac_array unit_inl | endpoint-fit INL of the sum current over the 31 units, half of the output's INL limit | at most 0.25 LSB | 0.035886 to 0.14229, 20 samples |  |  | extracted layout | met | project |
| dac_array thin_overshoot | largest voltage between two terminals of any 1.8 V device of the DAC, beyond the corner's logic supply, while every bit switches both ways with 1 ns edges | at most 50 mV | 15.647 | 19.15 | 14.573 | extracted layout | met | project |
| sink_mirror gain | sink current over the master's at mid-code with the half step on | at least 3.96, at most 4.04 | 3.9942 | 3.9937 | 3.9947 | extracted layout | met | project |
| sink_mirror trim_error | largest error of a trim step or the half step against its weight, in % of the output | at most 0.125 % | 0.045427 to 0.071287, 20 samples |  |  | extracted layout | met | project |
| stack_short fall_ratio | short stack WE-end gate with the short open, coupled above its DC ratio on purpose: ratio for a 3 V fall of WE in 10 ns, in % of its DC ratio | at least 109, at most 121 % | 111.71 | 110.85 | 112.87 | extracted layout | met | project |
| stack_short rise_ratio | short stack WE-end gate with the short open, coupled above its DC ratio on purpose: ratio for a 3 V rise of WE in 10 ns, in % of its DC ratio | at least 109, at most 121 % | 110.8 | 109.75 | 112.31 | extracted layout | met | project |
| stack_sink fall_ratio | sink stack WE-end gate, ratio for a 3 V fall of WE in 10 ns in % of its DC ratio. By design it sits a few percent above the DC ratio, because the parasitic coupling of mn3's gate to WE adds to the coupling capacitor | at least 98, at most 110 % | 105.88 | 103.4 | 109.1 | extracted layout | met | project |
| stack_sink rise_ratio | sink stack WE-end gate, ratio for a 3 V rise of WE in 10 ns in % of its DC ratio. By design it sits a few percent above the DC ratio, because the parasitic coupling of mn3's gate to WE adds to the coupling capacitor | at least 98, at most 110 % | 104.85 | 101.65 | 108.96 | extracted layout | met | project |
| stack_source fall_ratio | source stack WE-end gate: ratio for a 3 V fall of WE in 10 ns, in % of its DC ratio | at least 95, at most 105 % | 102.7 | 102.64 | 102.69 | extracted layout | met | project |
| stack_source rise_ratio | source stack WE-end gate: ratio for a 3 V rise of WE in 10 ns, in % of its DC ratio | at least 95, at most 105 % | 102.28 | 102.32 | 102.25 | extracted layout | met | project |
<!-- end generated: results -->

The stim bench also prints figures that no row judges: trim_code, the trim
after calibration, and onset_ratio and code4_onset_ratio, the electrode
current's peak in the first microsecond of a phase over its level, at code 31
and at code 4. The onset peaks come from each mirror output charging from WE
as its stack turns on, and the design notes (Current spikes at every phase
onset) give the charge that they carry.

The rows set by the project are its own, beside those of the specification.
They cover the calibration path's start-up, settling and comparator timing,
and each drawn block alone.

## Curves

![Electrode current and voltage over the stim bench](plots/stim_typ.png)

The stim bench at typ: power-up, calibration, a full-scale cycle and a code-4
cycle into the electrode model. It was drawn by `make plots` at commit 9d70611
on 2026-12-21, from the schematic with the drawn blocks extracted.

![Output current and INL against code](plots/inl_typ.png)

Output current and endpoint-fit INL of both outputs at every code, from the
inl bench at typ with nominal matching and the trim at mid-code. It was drawn
by `make plots` at commit 9d70611 on 2026-12-21, from the schematic with the
drawn blocks extracted. The inl row in the results judges the same fit over
20 mismatch samples.

![Trim steps against their weights](plots/trim_typ.png)

Each trim step of the sink at code 31 over its weight, from the same inl run.
The steps t0 and t1 and the half step are stacks of 4, 2 and 8 units in series,
whose body effect leaves them 10 to 19 % short of their weights. The largest
miss, 0.05 % of the output (t1), is within the 0.125 % that the sink_mirror
row trim_error allows.

![Output current at code 31 against the WE voltage](plots/compliance_slow.png)

Source and sink current at code 31 against the WE voltage, at the slow corner
(12.2 V, 0 C) with the trim at mid-code and no calibration, from a DC sweep
with WE held by the testbench. The dashed lines mark where a full-scale phase
into the specification's electrode model ends (3.47 V from vret). There both
outputs are 0.05 % below their current with WE at vret (494.31 against 494.55
uA for the source, 493.53 against 493.76 uA for the sink). The source stays
within 1 % of that current up to 11.1 V, and the sink down to 0.4 V. It was
drawn by `make plots` at commit 9d70611 on 2026-12-21, from the schematic with
the drawn blocks extracted.

![DAC array layout](plots/dac_array_layout.png)
![Sink mirror layout](plots/sink_mirror_layout.png)
![Source stack layout](plots/stack_source_layout.png)
![Sink stack layout](plots/stack_sink_layout.png)
![Short stack layout](plots/stack_short_layout.png)

The drawn blocks as their Magic scripts draw them, pictured by `make
layout-plots` from the same scripts as the CI run named under Results.

## Area

The DAC array, the sink mirror and the three output stacks are drawn, and the
other blocks are not, so the channel has no layout area yet. The first table
gives each drawn block's area as its sign-off measures it, over every layer of
the GDS, which is a little more than the box that each layout script prints
(the sink mirror's script prints 132.17 x 168.90 um, 22,324 um2). The second
gives, for every other block, the sums of its devices' dimensions in the
schematic (W x L of every transistor, MIM capacitor and poly resistor). These
sums leave out wiring, wells, guard rings, dummies and spacing. The drawn sink
mirror takes 3 times its schematic's gate area, and the drawn DAC array, with
its dummies and steering, 14 times.

<!-- begin generated: area -->
Generated by `make datasheet` (scripts/results_table.tcl) from the CI run of commit f2649b5, 2026-12-22. The blocks not yet drawn are summed from their schematics in spice/. stack_source_wells, stack_sink_wells, stack_short_wells hold only well junctions, which have no area of their own.

| Block | Area (um2) | Source | MOS gate area in the schematic (um2) |
|---|---|---|---|
| dac_array | 7652 | layout, dac_array sign-off | 534 |
| sink_mirror | 22435 | layout, sink_mirror sign-off | 7418 |
| stack_short | 39343 | layout, stack_short sign-off | 150 |
| stack_sink | 14275 | layout, stack_sink sign-off | 332 |
| stack_source | 12012 | layout, stack_source sign-off | 355 |

| Block | MOS gate area (um2) | MIM capacitor area (um2) | Poly resistor area (um2) |
|---|---|---|---|
| bias | 205 | 0 | 0 |
| hv_cascode_n | 292 | 0 | 0 |
| pmirror | 7800 | 0 | 0 |
| hv_cascode_p | 200 | 100 | 0 |
| ls_low | 20 | 0 | 0 |
| ls_mid | 40 | 0 | 0 |
| ls_top | 71 | 0 | 0 |
| comparator | 1834 | 0 | 0 |
| total | 10462 | 100 | 0 |
<!-- end generated: area -->

## Stress

No two terminals of any device may see more than 5.5 V. The design holds this
by its tiers, its stack gates and the capacitors that carry each joint of a
drawn divider leg along with WE's edges, not by any limit in the PDK's models.
Two benches probe every kit device of the simulated netlist over a run at
13.4 V, the drawn blocks from their extracted layouts: 934 5 V and 30 1.8 V
transistors, 81 MIM capacitors, 18 resistors, and 16 p-well and 34
n-well junctions in the CI run named under Results. The
stress bench runs a power-up over 100 us, calibrations with 50 uA driven into
WE and then drawn from it, a full-scale cycle on the trim that the second
leaves, cycles with the electrode open, a calibration that starts with WE
near vh after a lone anodic phase, and a power-down. The open-electrode bench runs a power-up
over 40 us, a calibration, and then a lone anodic and a lone cathodic phase of
30 us into an open electrode (1 GOhm), each followed by the short. It also runs
with the rails off by their tolerance (row rail_tolerance). Both integrate
with gear, so that ringing of the trapezoidal rule does not set a peak.

Each run prints the number of devices probed in each class and these
figures:

| Figure | What it is | Row |
|---|---|---|
| peak_v | largest voltage between two terminals of a 5 V transistor, between the plates of a MIM capacitor, or between the ends of a resistor | peak_stress, peak_stress_cold, open_electrode_stress, rail_tolerance: at most 5.5 V |
| peak_thin_v | the same for the 1.8 V transistors | |
| thin_over_mv | how far peak_thin_v rises above the corner's vdd, or 0 | thin_overshoot, thin_overshoot_cold: at most 50 mV |
| well_forward_v | largest forward bias of an isolated p-well to its deep n-well, or 0 | well_forward, well_forward_cold, open_electrode_wells: at most 0.1 V |
| pwell_reverse_max | largest reverse bias of those junctions | none, within the PDK's 11 V |
| nwell_forward_v, nwell_reverse_max | largest forward and reverse bias of an n-well or deep n-well to the substrate | none |

Each figure is followed by the device and terminals that set it. The table
below gives the main figures of every such run in the CI run named under
Results.

<!-- begin generated: stress -->
Generated by `make datasheet` (scripts/results_table.tcl) from the CI run of commit f2649b5, 2026-12-22.

| Run | peak_v (V) | on | peak_thin_v (V) | on | well_forward_v (V) | at |
|---|---|---|---|---|---|---|
| stress typ vdd=13.4 | 5.3393 | `xchannel.xcore.xsht.x26 ends` | 1.8114 | `xchannel.xcore.xdac.x151 d-s` | 0.090047 | `xchannel.xcore.xshtwells.xwell3` |
| stress slow vdd=13.4 | 5.3689 | `xchannel.xcore.xsht.x26 ends` | 1.6382 | `xchannel.xcore.xdac.x151 d-s` | 0.082216 | `xchannel.xcore.xls_source.xpw2b` |
| stress fast vdd=13.4 | 5.2871 | `xchannel.xcore.xsht.x26 ends` | 1.987 | `xchannel.xcore.xdac.x12 g-s` | 0.17106 | `xchannel.xcore.xshtwells.xwell3` |
| stress typ temp=0 vdd=13.4 | 5.3413 | `xchannel.xcore.xsht.x26 ends` | 1.8135 | `xchannel.xcore.xdac.x70 d-s` | 0.087234 | `xchannel.xcore.xls_source.xpw2b` |
| stress fast temp=0 vdd=13.4 | 5.303 | `xchannel.xcore.xsht.x26 ends` | 1.9886 | `xchannel.xcore.xdac.x12 g-s` | 0.095177 | `xchannel.xcore.xsnkwells.xwellmn3` |
| open_electrode typ vdd=13.4 | 5.206 | `xchannel.xcore.xsrc.x2 d-g` | 1.8099 | `xchannel.xcore.xdac.x151 d-s` | 0.038767 | `xchannel.xcore.xls_short.xpwb` |
| open_electrode slow vdd=13.4 | 5.3273 | `xchannel.xcore.xsnk.x0 d-s` | 1.6382 | `xchannel.xcore.xdac.x151 d-s` | 0.0098735 | `xchannel.xcore.xls_short.xpwb` |
| open_electrode fast vdd=13.4 | 5.1586 | `xchannel.xcore.xsrc.x24 d-s` | 1.9857 | `xchannel.xcore.xdac.x151 d-s` | 0.10125 | `xchannel.xcore.xshtwells.xwell3` |
| open_electrode typ rail_error=0.1 temp=0 vdd=13.4 | 5.3766 | `xchannel.xcore.xls_source.xdna d-s` | 1.812 | `xchannel.xcore.xdac.x151 d-s` | 0.01478 | `xchannel.xcore.xls_short.xpwb` |
| open_electrode slow rail_error=0.1 temp=0 vdd=13.4 | 5.4073 | `xchannel.xcore.xls_source.xdna d-s` | 1.6382 | `xchannel.xcore.xdac.x151 d-s` | 0.014812 | `xchannel.xcore.xls_short.xpwb` |
| open_electrode fast rail_error=0.1 temp=0 vdd=13.4 | 5.3957 | `xchannel.xcore.xsrc.x24 d-s` | 1.9883 | `xchannel.xcore.xdac.x151 d-s` | 0.017327 | `xchannel.xcore.xls_short.xpwb` |
<!-- end generated: stress -->

A device inside a drawn block carries the name that its extracted netlist
gives it (build/extracted/CELL.spice, which `make build` writes). In the run
above, the short's x26 is the gsb-end snake of xrcmgs, the source's x24 is a
finger of its low gate clamp (xclamplo) and x2 a finger of mp1, the sink's x0
is a finger of mn3, and the DAC's x12, x70 and x151 are 1.8 V drivers of bits
2 and 0.
