Design review
=============

The plan was reviewed twice before and during the first cut, each time by
readers who had only the specification and the plan. The table keeps every
finding with its failing case, its severity, the fix as it is now built, and
the bench or run that covers it. R1 to R9 come from the first review, S1 to S5
from the second. Severity is as the review gave it (blocker, major, minor).
The figures in a failing case are the review's, worked out from the plan and
not simulated. The other figures are from the schematic. A block testbench NAME_tb is run by
``make block DECK=benches/blocks/NAME_tb.spice CORNER=...``, and a channel bench
by ``signoff sim signoff/stimulator.toml BENCH --corner ...``; figures marked
first cut were made in the first cut of the block, the others on 2026-12-21 on
the design as committed.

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
     - Each WE-end gate is a divider node held at (WE + vr1) / 2 by matched
       junction strings and a matched capacitor pair, clamped between vr1 and
       vr2, so the gate follows WE in every state. The logic turns a stack off
       at its mirror end only, and keeps the short open after calibration
       until a cycle has run.
     - stress bench (calibration end, full-scale cycle, open-electrode
       cycles), stack_off_tb, stack_open_tb
   * - R4
     - During power-up and power-down, rails that lag vh put 8.3 V on ls_top
       and mp2.
     - major
     - The datasheet requires vr1, vr2 and vret to track vh/3, 2vh/3 and
       vh/2 within 0.3 V at all times. Benches derive the rails from the vh
       source through 10 Ohm and 100 nF.
     - stress bench (100 us ramps up and down), ls_ramp_tb
   * - R5
     - Enable low cuts the iref diode, so the reference pin charges up; a
       calibration released with enable low decides on zero current.
     - major
     - iref always flows into its diode (with a bypass diode while the
       cascode is cut), and enable cuts only the copies. The calibration is
       held in reset while enable is low and its settling counts from the
       later of enable and cal_rst_n.
     - bias_enable_tb, tb_sequences, stim bench (reset released before the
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
     - stim bench, test_measure_stim, tb_sequences
   * - R8
     - ms3's gate follows WE down to 3.23 V while its on level is vr2, so its
       driver spans 5.7 V.
     - major
     - The short's gates come from ls_mid (vr1 to vr2). ms3's gate uses the
       same divider as the other WE-end gates, referenced to the short drive,
       with a slow pull to vr2 so that WE follows the gate when the short
       closes on a far WE.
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
     - tb_sequences (enable toggled after calibration)
   * - S2
     - A lone phase moves the short into the gap of every later cycle.
     - major
     - If no second phase starts within 40 clocks of the end of a first, the
       sequencer ends the cycle, closes the short and pairs afresh.
     - tb_sequences (lone cathodic phase)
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
     - ms2 is a PMOS with its gate at vr1 that never switches, and ms3's gate
       is the WE-referenced divider. Closing on 0.2 V, 3.23 V, 10.17 V and
       vh - 0.2 V stays at or under 5.26 V (stack_short_close_tb, typ; 5.35
       and 5.34 V at slow and fast, first cut). Opening
       drops the rail plate of g3's hold capacitor from vr2 to vr1, so g3
       falls at once to near its divider level, and a drive one clock after
       opening no longer lifts the ms3 p-well above vr2. At the slow corner
       and 13.4 V, closing on an open WE near 0 V still puts 5.60 V on ms2
       (a copy of the stress run folder, run by ngspice with window
       measurements) and 5.6186 V between the gate and body of ms3 (stress
       bench, slow): open, listed in signoff/pending.
     - stress bench (anodic-first open-electrode cycle),
       stack_short_close_tb
   * - S5
     - No run uses an extracted core, so a drawn block with a missing trim
       branch would still pass.
     - major
     - Not built yet: dac_array and sink_mirror are not drawn. Their layouts
       stand on the pending list with the rule that each gets a configuration
       of kind analog with DRC and LVS, and that the inl and compliance
       benches include the extracted netlists.
     - signoff/pending (layout-dac_array, layout-sink_mirror)
