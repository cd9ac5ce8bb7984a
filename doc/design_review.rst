Design review
=============

The plan was reviewed twice before and during the first cut, each time by
readers who had only the specification and the plan, and the first cut's
netlists and waveforms were reviewed once more before the corners were closed.
The signed-off channel was reviewed again before its output stacks were drawn.
The table keeps every finding with its failing case, its severity, the fix as
it is now built, and the bench or run that covers it. R1 to R9 come from the
first review, S1 to S5 from the second, C1 to C7 from the review of the
first cut, D1 to D6 from the review of the signed-off channel, and D7 from
a later review of the channel with its stacks drawn. Severity is
as the review gave it (blocker, major, minor, or serious). The
figures in a failing case of R1 to S5 are the review's, worked out from the
plan and not simulated, and those of C1 to C7 were simulated on the first
cut's schematic. The other figures are from the schematic unless they say
extracted, and those of the CI run of commit f2649b5 come from the schematic
with the DAC array, the sink mirror and the three output stacks extracted. A channel bench is run by ``signoff sim signoff/stimulator.toml
BENCH --corner ...`` and a block testbench by ``signoff sim
benches/blocks.toml NAME_tb --corner ...`` (figures marked first cut were made
with the former block runner in the first cut of the block).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - During calibration with the source stronger than the sink, WE climbs
       towards vh because nothing bounds it, and mn3 sees about 9 V.
     - blocker
     - A two-sided clamp on x in the comparator block holds x between about
       1.0 and 2.0 V and absorbs 100 uA, on only while cal is high. The sink
       stack stays in triode at 540 uA, so WE follows x within 34 mV at
       x = 2.0 V (stack_cal_tb, slow, first cut).
     - stress bench (calibrations with +50 uA and -50 uA into WE),
       comparator_clamp_tb, stack_cal_tb
   * - R2
     - The 1x copy carried down through isolated NMOS collapses and puts 9 to
       11 V on tier-2 devices.
     - blocker
     - hv_cascode_p carries the copy down through two PMOS in their own
       n-wells, gates at vr2 and vr1. The isolated NMOS pair serves the up path
       only.
     - stress bench (every transistor probed), hv_cascode_n_stress_tb
   * - R3
     - Off-state gates of mn3 at vr2 and mp3 at vr1 are safe only while WE
       stays between 3.43 and 9.97 V; calibration, phase ends and an open
       electrode leave WE outside that window.
     - blocker
     - Each WE-end gate is a divider node from WE to vret, a resistor pair
       with a capacitor pair in the same ratio (C2), at vret + 0.4 (WE - vret)
       and clamped between vr1 and vr2, so the gate follows WE in every state. The logic turns a stack off
       at its mirror end only, and keeps the short open after calibration
       until a cycle has run.
     - stress bench (calibration end, full-scale cycle, open-electrode
       cycles), stack_off_tb, stack_open_tb
   * - R4
     - During power-up and power-down, rails that lag vh put 8.3 V on ls_top
       and mp2.
     - major
     - The datasheet (section Supplies and limits) requires vr1, vr2 and
       vret to track vh/3, 2vh/3 and vh/2 within 0.3 V at all times.
       Benches derive the rails from the vh source through 10 Ohm and 100 nF.
     - stress bench (100 us ramps up and down), ls_ramp_tb
   * - R5
     - Enable low cuts the iref diode, so the reference pin charges up; a
       calibration released with enable low decides on zero current.
     - major
     - iref always flows into its diode (with a bypass diode while the
       cascode is cut), and enable cuts only the copies. The calibration is
       held in reset while enable is low and its settling counts from the
       later of enable and cal_rst_n.
     - bias_enable_tb, logic bench, stim bench (reset released before the
       bias has settled)
   * - R6
     - The DAC summing node sits at 3.0 to 3.75 V, over the 1.8 V steering
       devices' rating.
     - blocker
     - A thick-oxide common-gate device in hv_cascode_n, biased from iref,
       holds sum between 0.98 and 1.74 V over codes and corners
       (sink_mirror_codes_tb, first cut).
     - stress bench (DAC devices probed), inl bench at every code
   * - R7
     - A short one clock after the second phase divides the residual before it
       is read, so the residual row cannot fail.
     - major
     - The short closes 10 clocks after the second phase. The stim bench reads
       the residual 5 us after the phase and gives no residual figure if the
       short's gate is already on.
     - stim bench, test_measure_stim, logic bench
   * - R8
     - ms3's gate follows WE down to 3.23 V while its on level is vr2, so its
       driver spans 5.7 V.
     - major
     - The short's gates come from ls_mid (vr1 to vr2). While the short is
       open, ms3's gate is a divider from WE to vret at vret + (WE - vret) / 3,
       and closing pulls it slowly to vr2, so that WE follows the gate when the
       short closes on a far WE.
     - stress bench, stack_short_close_tb
   * - R9
     - A plain SAR truncates to a full trim step, and branches in different
       model bins miss their weights by 10 to 25 %.
     - minor
     - Every trim branch is built of 25/1.5 fingers, and the half-step branch
       is off during every decision and on after the search. Trim steps are
       within 0.015 % of output of their weights (sink_mirror_trim_tb, three
       corners, first cut).
     - inl bench (trim steps printed), stim bench
   * - S1
     - Toggling enable after calibration reset the trim and recalibrated into
       a connected electrode.
     - major
     - Only cal_rst_n clears the trim and cal_done. Enable low restarts an
       unfinished search, and after cal_done it keeps the trim and starts
       none.
     - logic bench (enable toggled after calibration)
   * - S2
     - A lone phase moves the short into the gap of every later cycle.
     - major
     - If no second phase starts within 40 clocks of the end of a first, the
       sequencer ends the cycle, closes the short and pairs afresh.
     - logic bench (lone cathodic phase)
   * - S3
     - mp3's on-state gate rule latches at vr2, so a calibration that starts
       with WE near vh overstresses mp3 (and the mirrored rule mn3).
     - blocker
     - The WE-end gates follow WE, not n2, so neither can latch. Calibration
       also starts with two clocks of short, then sink, clamp and preset, and
       the source one clock later.
     - stress bench (lone anodic phase on an open electrode, then
       recalibration), stack_open_tb
   * - S4
     - The short closing on an open electrode near 0 V puts 6.0 V on ms2.
     - major
     - ms3's gate is the WE-referenced divider, and ms2's gate is switched
       (C3): open, it rests at vr1, and closed it sits a threshold below vr1,
       so ms2 conducts before ms1 can lift n1 to vr1 plus a threshold.
       Closing on 0.28 V at slow and 13.4 V gives 4.92 V on ms2 and 5.15 V
       between the gate and body of ms3 (stack_short_close_tb, slow models,
       supply set to 13.4 V in a copy of the run deck).
     - stress bench (anodic-first open-electrode cycle, rows peak_stress and
       peak_stress_cold), stack_short_close_tb
   * - S5
     - No run uses an extracted core, so a drawn block with a missing trim
       branch would still pass.
     - major
     - dac_array and sink_mirror are drawn by their Magic scripts, and every
       channel bench simulates their extracted netlists. Each has a
       configuration of kind analog with DRC, LVS, extraction and a row on the
       block alone.
     - signoff/dac_array.toml, signoff/sink_mirror.toml (with a planted
       fault that leaves the t0 branch unconnected, caught by LVS), inl and
       compliance benches
   * - C1
     - The sink mirror held 1,084 fingers of 25/1.5 um, 40,646 um2 of gate
       (77 % of the IP's), at 0.62 uA a finger: weak inversion, about 120 pF
       on nm, and a 0.25 % trim branch spread by about 2.3 % of its weight
       over 20 samples.
     - major
     - One 9/4.5 unit for every current-setting device, each its own
       instance, at 4.96 uA at full scale (inversion coefficient about 4),
       with stacks of 2, 4 and 8 units in series for the branches below one
       unit. 7,418 um2 of gate in 245 devices. The stacks fall 10 to 19 %
       short of their weights, which is recorded with its effect on the
       calibrated mismatch in the design notes.
     - sink_mirror configuration: rows gain and trim_error (every step and
       the half step within 0.125 % of the output over 20 samples, extracted),
       sink_mirror_trimmc_tb, stim bench row charge_mismatch_mc
   * - C2
     - The WE-end gates rested where gmin put them: the sink's g3 at 6.30 V
       against a designed 5.58 V (0 C), and still moving 0.26 V between 1 ms
       and 20 ms after a WE step. PMOS wells off the rails had no junction.
     - major
     - Each divider is a res_xhigh_po pair of 49 MOhm from WE to vret, which
       holds g3 through 12 MOhm (about 80,000 times gmin) and carries no
       current at rest. Every n-well off a rail has its junction to the
       substrate. stack_idle_tb gives g3 at 6.700 V with gmin at 1e-12 and
       1e-15, and starts at both ends of its range meet within 20 mV in
       0.21 ms (typ, slow, fast).
     - stack_idle_tb, stress bench (which runs with gmin at 1e-15)
   * - C3
     - peak_stress 5.6186 V at slow (the short closing on an open WE near
       0 V), and 5.55 V across the source's g3 clamp at ff, 0 C, when
       calibration starts with the electrode open.
     - blocker
     - ms2's gate is switched to a threshold below vr1 while the short is
       closed, and the WE-end gates rest at vret, so a fast WE fall leaves
       them between vr1 and vr2. The stress bench at 13.4 V gives 5.30 V at
       typ, 5.35 V at slow, 5.29 V at fast, 5.33 V at tt and 0 C, and 5.34 V
       at ff and 0 C (2026-12-21, extracted core).
     - rows peak_stress and peak_stress_cold (tt and ff at 0 C),
       stack_short_close_tb
   * - C4
     - cal_fsm sampled comp on the edge that dropped the strobe, and comp is
       valid only while the strobe is high. The 400 ns logic delay hid the
       race.
     - minor
     - The strobe falls on the next falling clock edge, half a clock after
       the sample, so comp stays valid 511.7 ns past the sampling edge (cal
       bench, typ, logic delay 10 ns). The search keeps its 31 clocks.
     - logic bench (strobe length and edge), cal bench with a 10 ns logic
       delay and 10 ns steps, row cal_decisions, and the planted fault with
       the comparator's inputs swapped
   * - C5
     - At phase onset the electrode current peaked at 2.4 times its level at
       code 31 and 15.7 times at code 4, and the short's opening pushed
       1.8 pC into WE a microsecond before the sink turned on.
     - minor
     - The short's opening is compensated by 0.36 pF from WE to gsb, which
       leaves 0.014 pC. The onset spikes come from the mirror outputs, which
       sit in deep triode while their stack is off and are charged from WE
       at turn-on. The redesigned sink mirror lowers the code-4 peak to
       6.8 times its level (stim bench, typ). The rest would need a mirror
       kept in saturation while off, and was not done.
     - stim bench figures onset_ratio and code4_onset_ratio
   * - C6
     - No bench showed the stability of the feedback circuits or the start-up
       of the self-biased ones.
     - minor
     - The channel has no linear feedback amplifier and no self-biased
       circuit. The candidates and how each is shown are listed in the
       design notes, Stability and start-up.
     - settling bench (rows bias_settle, preset_error, clamp_overshoot),
       preamp bench (row preamp_hysteresis), cal bench
   * - C7
     - The stim measurement took a phase's window from the first crossings of
       half its level, so a pulse before the phase made the phase a few
       nanoseconds wide and its current wrong by orders of magnitude.
     - minor
     - The windows and the phase current come from the logic's drive of the
       sink and the source (sink_on, source_on). A test case with a 320 uA
       pulse before each cathodic phase gives 498.28 uA where the old
       measurement gave 1,743,079 uA.
     - test_measure_stim (stim_opening_pulse)
   * - D1
     - The short's compensation capacitor from WE to gsb carried vr2 - WE,
       5.7 V at the end of every full-scale cathodic phase and 9.05 V in the
       stress bench at fast, and the stress probes saw no capacitor.
     - serious
     - Two equal capacitors in series from WE to gsb, whose midpoint a
       divider of the same ratio holds at (WE + gsb) / 2, so neither carries
       more than 4.47 V at 13.4 V. The probes judge every kit device of the
       simulated netlist, the drawn blocks from their extracted layouts: MIM
       plates and resistor ends into peak_v, both well junctions reported, and
       an unknown kit device stops the script. In the CI run of commit f2649b5
       the largest peak_v is 5.3689 V (slow, 13.4 V) on the gsb-end snake of
       the short's xrcmgs, over 934 5 V and 30 1.8 V transistors, 81 MIM
       capacitors, 18 resistors, 16 p-well and 34 n-well junctions.
     - rows peak_stress, peak_stress_cold, open_electrode_stress, rail_tolerance;
       test_stress_probes
   * - D2
     - The stress and stim benches took peaks at a 0.4 us maximum step with
       the trapezoidal rule, which rang on the 1.8 V DAC buffers (2.06 V at
       fast), and no row judged the 1.8 V devices.
     - minor
     - The stress and open-electrode benches integrate with gear. A new row judges
       the 1.8 V devices' peak above the corner's vdd, at most 50 mV.
       In the CI run of commit f2649b5 the 1.8 V devices rise at most
       18.2 mV above the corner's vdd in the stress bench (slow), and
       13.6 mV at 0 C (typ). The stress and open-electrode benches keep the trtol
       of 1 that XSPICE sets, because at 7 the 1.8 V peak read 0.16 V high
       (design notes, CI over 30 minutes with the stacks extracted).
     - rows thin_overshoot, thin_overshoot_cold; dac_array row
       thin_overshoot (14.6 to 19.2 mV with every bit switching both ways)
   * - D3
     - With the sink off and WE at 13.4 V and 0 C, the sink's g3 sat a
       junction above vr2 and mn3's p-well 0.30 to 0.34 V forward (ss, tt,
       ff).
     - minor
     - The sink's divider is a third, so g3 meets vr2 as WE meets vh and the
       follower mn3 holds n2 below its deep n-well. In the CI run of commit
       f2649b5 the sink's mn3 well sets well_forward_v only in the stress
       bench at fast and 0 C, at 0.095 V. Elsewhere the largest p-well
       forward bias is the short's pw3 (0.090 V at typ, 0.171 V at fast, left
       open in signoff/pending), the source level shifter's pw2b (0.082 to
       0.087 V) or, with the electrode open, the short level shifter's pwb
       (at most 0.039 V). The sink's divider meets its fast-edge rows at
       101.7 to 109.1 % of its DC ratio.
     - rows well_forward, well_forward_cold, open_electrode_wells; stack_sink
       rows fall_ratio and rise_ratio
   * - D4
     - The datasheet let each rail sit 0.3 V off, and at fast, 13.4 V and 0 C
       that gave 5.53 V on the comparator's xstlp (vr1 and vr2 high) and
       5.91 V on the short's xhpp (vr1 low, vr2 high).
     - serious
     - The datasheet requires 0.1 V. The short's hold-plate pull-down is
       8 times wider, so the plate stays near vr1 on a fast WE fall. The
       open-electrode bench runs with vr1 0.1 V low and vr2 and vret 0.1 V high, at
       0 C on every corner. In the CI run of commit f2649b5 it gives
       5.3766 V (typ), 5.4073 V (slow) and 5.3957 V (fast), on the source
       level shifter's xdna at typ and slow and a finger of the source's
       xclamplo at fast.
     - row rail_tolerance
   * - D5
     - With the tissue open an anodic phase drove WE towards vh, mn3's p-well
       went 0.22 to 0.29 V forward and ngspice stopped at that junction.
     - serious
     - Mended with D3, and by the fast-edge coupling of the sink's and the
       short's dividers, which keeps each WE-end device's source close
       behind WE. A new bench runs a lone anodic and a lone cathodic phase
       into 1 GOhm after calibration. In the CI run of commit f2649b5 every
       open-electrode run finishes, peak_v is 5.2060 V (typ), 5.3273 V (slow)
       and 5.1586 V (fast), and the largest p-well forward bias is 0.039 V
       (typ), 0.010 V (slow) and 0.101 V (fast, the short's pw3, left open
       in signoff/pending).
     - rows open_electrode_stress, open_electrode_wells, and rail_tolerance at 0 C
   * - D6
     - Magic printed 26 CIF errors (layer HVI) when it wrote the sink
       mirror's GDS.
     - minor
     - The script flattens the cell before writing, as the DAC array's does,
       and fails on any Magic feedback.
     - make layout (run by CI before the sign-off), sink_mirror LVS and DRC
   * - D7
     - The drawn divider legs' WE-end snakes passed 5.5 V on fast WE edges,
       unseen by probes written from the schematics.
     - serious
     - Probes read the extracted netlists, and a MIM capacitor from WE
       carries each snake joint.
     - rows peak_stress, open_electrode_stress
