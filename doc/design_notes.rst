Design notes
============

Each entry is a failure met while the channel was built: what was seen, its
cause, and the fix that is now in the design. A figure before a fix shows the
failure, one after it the state after that fix, on the design of its time.
Figures are from the schematic unless they say that they come from an
extracted layout (the DAC array, the sink mirror and, from the section on
stress coverage on, the three output stacks are drawn, and the channel
benches simulate their extracted netlists). The runs were made from
2026-12-20 to 2026-12-22, in these ways, and each figure names its testbench or bench
and its corner:

- a block testbench NAME_tb, run by the project's former block runner
  (``make block DECK=benches/blocks/NAME_tb.spice CORNER=...``, which took the
  kit's typical resistors and capacitors at every corner) for every figure
  that does not say otherwise, or through ``signoff sim benches/blocks.toml
  NAME_tb --corner ...`` (``make block BENCH=NAME_tb CORNER=...``), which takes
  each corner's own, where the figure says so;
- a channel bench (stim, stress, open_electrode, compliance, inl, cal, settling,
  preamp, model), run by ``signoff sim signoff/stimulator.toml BENCH --corner
  ... --samples 0``;
- a scratch deck: one stack alone at 13.4 V with ideal rails, the sink off or
  the short open, and WE stepped through 50 Ohm into 2 pF in 15 ns (vret to vh,
  vh to 0, 0 to vh and vh to vret), run by ngspice with the kit's corner
  library; these decks are not kept;
- a folder run: a copy of such a sign-off run folder, run by ``ngspice -b
  run.sp`` with measurements added (maxima in time windows, crossing times),
  to locate a peak or try a size; these copies are not kept.

The corner crossings are in their own section at the end.

Current path
------------

Kit well diode breaks the operating point
   Seen: NaN and tens of uA of phantom current on vr1, vr2 and psrc at code 0
   (sink_mirror_codes_tb), and operating points that failed where a p-well node
   was not held by a stiff rail (ls_mid_tb). Cause: the kit's p-well to deep
   n-well diode divides its series resistance by the instance area, so a drawn
   area in um2 leaves a few picoohms in series and the solver loses DC current
   in it. Fix: every such diode is given a token area with its real perimeter,
   and the floor capacitance is placed as a capacitor beside it (current path),
   or the area is folded into an equivalent perimeter (level shifters).

Operating points of the chain fell back to a transient
   Seen: nonsense at code 0 in the code sweep (sink_mirror_codes_tb). Cause: the path is a series of
   high-impedance nodes that carry no current at code 0. Fix: the block decks
   sweep the code downwards from 31, so that each point starts from the last.

DAC units 2.2 % below iref
   Seen in dac_array_inl_tb (typ). Cause: the reference diode had 1.02 V across it and the units 0.38 V. Fix: a
   cascoded reference unit on the DAC's cascode bias, which puts its drain within
   1 mV of the unit drains.

iref pin kicked by 0.14 V at enable, settling 1.7 us
   Cause: the bypass opened before the cascode bias came up, and the units' gate
   charge kicked the pin when their drains rose. Fix: an always-present
   diode-connected bypass, and units cut from 8/6 to 4/3. psrc now settles to
   1 % in 0.9 us and x in 1.2 us (bias_enable_tb, typ).

Sink output resistance 0.86 MOhm and gain 0.6 % high
   Cause: cascodes at L = 0.5 um, whose DIBL put the master and output tails
   36 mV apart. Fix: cascodes 25/1.5 at 64 fingers each and vbcn raised to
   1.5 V. Rout is now 30 MOhm at 2 V and the gain error 0.04 %
   (pmirror_compliance_tb, typ). The redesign of the sink mirror below
   replaced these cascodes.

Source output resistance 6 MOhm at slow
   Cause: mirror L = 3 um and cascode L = 1 um. Fix: L = 5 um and L = 3 um,
   which give 16.2 MOhm (pmirror_compliance_tb, slow).

Compliance bench missed the source's worst headroom
   Seen: the compliance bench ran cathodic-first cycles only, so its anodic
   phase into 5 kOhm started on electrodes already charged the other way and
   ended near vret + 2.48 V, where an anodic-first phase ends near 9.57 V at
   12.2 V. Each phase reaches its least headroom only when it comes first.
   Fix: the bench adds an anodic-first cycle into 5 kOhm after the short, and
   compliance_pct takes each output's larger change over both orders. At slow
   the figure went from 0.0255 % (CI run of commit 998d83c) to 0.0391 %, set
   by the anodic-first source, 494.29 uA against 494.48 uA into 1 kOhm
   (``signoff sim signoff/stimulator.toml compliance --corner slow``,
   schematic with the drawn blocks extracted). The run takes 34 s.

nm floated to 6.3 V with enable low
   Cause: the master cascode is cut and leakage from the down path charges nm.
   Fix: a hold diode with an enb switch on nm (the sink mirror's enb port),
   which holds nm at 0.18 to 0.35 V (bias_enable_tb, all three corners).
   After the redesign below it holds nm at 0.17 to 0.35 V (the same
   testbench).

Lower down-path PMOS at 5.56 V at the enable edge (fast)
   Cause: its source goes to vr1 + Vsg while nm still sits at 0 V. Fix: a wide
   200/0.5 device and nm held near a threshold instead of 0 V. The peak is now
   5.01 V (hv_cascode_n_stress_tb, fast).

Summing node at 1.85 V at code 0
   Cause: only leakage flows at code 0, so sum rises to the common-gate bias
   minus a subthreshold Vgs. Fix: the level diode shortened from L = 16 um to
   9 um. sum stays at 1.74 V or less at code 0 (sink_mirror_codes_tb, all
   three corners).

DAC drivers at 2.37 V in the first stress run
   Seen in hv_cascode_n_stress_tb (fast). Cause: the deck stepped the code
   bits with no edge time. Fix: the deck uses 5 ns edges, and the drivers are
   sized with their switches, which leaves 2.016 V there.

vbcn dip of 0.3 V at a trim step
   Cause: the pass and pull-down devices of a branch overlap while tN and tNb
   cross (sink_mirror_trimstep_tb). Fix: the pull-down lengthened to
   L = 2.5 um. The dip is now 0.18 to 0.21 V and a step settles in 0.6 to
   0.75 us (the same testbench, all three corners). After the redesign below
   the dip is 0.13 to 0.22 V and a step settles in 0.43 to 0.54 us.

Sink mirror in weak inversion, with 77 % of the gate area
   Seen: the sink mirror held 1,084 mirror and cascode fingers of 25/1.5 um,
   40,646 um2 of gate (W x L summed), 77 % of the 52,607 um2 summed over
   spice/, while pmirror does its own 4x job in 7,800 um2. A finger carried
   0.62 uA at full scale, deep in weak inversion, where current matching is
   worst for the area, and the mirror put about 120 pF on nm. Cause: every
   branch was built of a finger sized for the smallest one. Fix: one 9/4.5
   unit for every current-setting device, each its own instance, at 4.96 uA
   at full scale. The master has 25 units, the base output 91.875, and t5 to
   t2 have 8, 4, 2 and 1. A branch below one unit (t1, t0, the half step and
   the base's last 7/8) is a stack of 2, 4 or 8 units in series on nm, which
   keeps one model bin and one geometry. The cascodes are 9/1.5 fingers at
   two units each, since they set no ratio. The block now has 7,418 um2 of
   gate in 245 devices, 229 of them mirror and cascode fingers, and the sum
   over spice/ falls to about 19,380 um2. The figures below are from the
   schematic.

   .. list-table::
      :header-rows: 1

      * - Figure
        - typ
        - slow
        - fast
        - Testbench or bench
      * - current of a unit at full scale, code 1 (uA)
        - 4.947, 0.160
        - 4.945, 0.160
        - 4.948, 0.160
        - sink_mirror_codes_tb
      * - gm/Id of a unit at full scale, code 1 (1/V)
        - 8.06, 17.7
        - 8.92, 20.1
        - 7.19, 15.4
        - sink_mirror_codes_tb
      * - gain at mid-code with the half step on
        - 3.9945
        - 3.9939
        - 3.9951
        - sink_mirror_trim_tb
      * - tail above the unit's saturation voltage, x = 2.0 V (V)
        - 0.227
        - 0.208
        - 0.253
        - sink_mirror_trim_tb
      * - output resistance at x = 2.0 V and 1.0 V (MOhm)
        - 23.8, 6.2
        - 22.4, 6.6
        - 25.2, 5.5
        - pmirror_compliance_tb
      * - output change from x = 1.0 V to 3.0 V (%)
        - 0.030
        - 0.034
        - 0.027
        - pmirror_compliance_tb
      * - sink current at code 31, before calibration, against the source (%)
        - -0.14
        - -0.15
        - -0.12
        - sink_mirror_codes_tb
      * - sink INL over the codes (LSB)
        - 0.0026
        - 0.0021
        - 0.0034
        - sink_mirror_codes_tb

   By a fit of the EKV interpolation to a DC sweep of one unit (a folder run
   at typ, nUt = 49.5 mV and Ispec = 0.60 uA a square), the inversion
   coefficient of a unit is 4.1 at full scale and 0.13 at code 1, against
   0.06 and 0.002 for the old finger, so the mirror now works in moderate
   inversion at full scale. The gm/Id of 8.06 /V is 46 % of its
   weak-inversion plateau of 17.7 /V.

   In the channel, with the extracted sink mirror, the stim bench gives a
   charge mismatch after calibration of 0.0213 % at typ and 0.0052 to
   0.3255 % over 20 samples, and the inl bench an INL of 0.0025 LSB at typ
   and 0.042 to 0.122 LSB over 20 samples (``signoff sim
   signoff/stimulator.toml stim`` and ``inl``). On the schematic the charge
   mismatch is 0.0184 % at typ, 0.0081 % at slow and 0.0558 % at fast. The
   compliance bench at slow gives 0.0016 % with the extracted sink mirror.

Stacks below one unit short of their weight
   Seen: t1 gave 0.4498 % of the output instead of 0.5 %, t0 0.2105 % and the
   half step 0.1016 % (sink_mirror_trim_tb, typ), and slow and fast differ by
   less than 0.006 %. The trim code then has a DNL of 0.36 to 0.40 LSB (the
   same testbench, all three corners). Cause: the upper units of a stack sit
   with their source above the substrate, and in the kit's model their body
   effect costs more current than one device of n times the length would
   lose. A folder run at typ gave 0.447 of a unit for a stack of two and
   0.496 for one 9/9 device. Fix: none. The largest error at nominal
   matching, 0.053 % of the output (t1, slow), is under half the 0.125 %
   budget of a step. The shortfall of t1 and t0 together widens every major
   step of the code (3 to 4, 7 to 8, 15 to 16 and 31 to 32) by about 0.09 %
   of the output, so a search that ends at code 31 leaves up to about 0.3 %.
   Over 20 samples the charge mismatch after calibration reaches 0.33 % in
   such a sample (stim bench, typ, extracted sink mirror), against 0.14 % with
   the old mirror and the 1 % limit. A unit of half the current (50 in the
   master) would halve the shortfall at the cost of 276 mirror fingers in
   place of 159, and a stack of 16 beside the stacks of t1 and t0 would cancel
   most of it. Neither was done.

Trim step mismatch testbench ran 10 samples and left out the half step
   Seen: sink_mirror_trimmc_tb printed the errors of t0 to t5 only, over 10
   samples. Fix: 20 samples, the half step's error as well, and the largest
   of all. Over 20 samples at typ the largest error is 0.064 % of the output
   (t5), against the 0.125 % budget, and the trim DNL reaches 0.66 LSB.

Output stacks
-------------

The first ten entries were met in the stack testbenches (stack_cycle_tb,
stack_cal_tb, stack_open_tb, stack_on_tb, stack_off_tb and
stack_short_close_tb) during the first cut; which of them showed each figure
was not recorded.

Kit n-well diode strings failed the operating point
   Cause: the kit's pd2nw diode divides its series resistance by its area, and
   small areas gave singular matrices in series strings. Fix: every diode
   function in the stacks is a gated-off PMOS junction.

Timestep collapse at a p-well to deep n-well junction
   Cause: at the drawn area the junction's series conductance is about 1e11 S.
   Fix: the junction is placed with a token area and its real perimeter, and
   the wells are kept reverse-biased.

WE-end gate followers latched or reached 5.7 to 6 V
   Cause: rail-referenced clamps plus one junction string, whose drop per
   junction moves from 0.4 V (85 C, nA) to 0.75 V (0 C, uA). Fix: matched
   strings set a ratio, not a voltage: g3 = (WE + vr1)/2.

Short leaked 20 uA into WE at the end of the cathodic phase
   Cause: ms1 and ms2 with their gates at vr1 conduct once WE falls below
   vr1 - Vth. Fix: ms2 is a PMOS with its gate at vr1.

Short stayed closed after opening
   Cause: an NMOS selector pulling g3 to WE, gated by n2, turned off once ms3
   dragged n2 to WE. Fix: selector removed, the open short is isolated by ms1
   and ms2.

0.3 to 0.7 uA drawn from WE during the anodic phase
   Cause: a coupling capacitor from WE to g3 with no DC return let g3 ratchet
   up at every WE step. Fix: a capacitor pair beside the matched strings, which
   set the DC level.

mn3 p-well 0.34 V forward on a fast WE rise
   Cause: the gate of mn3 bootstrapped through Cgs as n2 rose. Fix: a larger
   hold capacitor, and mn3 narrowed from W = 300 to 200 um.

mp3 at 5.6 V when the source turns on into WE near 1 V
   Cause: the charge on psrc and n1 dumps through mp3. Fix: mp3 widened from
   W = 50 to 150 um.

ms3 gate 5.5 V above WE when the short closes on WE near 0 V
   Cause: a slow ms1 drive held the current path off while g3 rose. Fix: fast
   ms1 drive, slow pull on the ms3 gate.

Short drive PMOS at 5.7 to 8.1 V
   Cause: a PMOS gated by gsb drove a gate that follows WE low. Fix: drivers
   arranged so that the devices gated by gsb touch only nodes above vr1.

Short p-well forward after opening, and the stress run stopped at 701.9 us
   Seen: the stress bench (typ, 13.4 V) stopped with a collapsed timestep at
   the ms3 p-well junction in the lone anodic phase on an open electrode. The
   block testbench that repeats it, stack_short_open_tb (short open, then
   496 uA into 2 pF one microsecond later, fast), gave the ms3 p-well 0.53 V
   forward and g3 at 9.9 V. Cause: while the short is closed g3 sits at vr2, and after opening
   only the junction strings, which carry nanoamperes, bring it down to its
   divider level, which takes hundreds of microseconds. A WE edge from vret to
   vh in that time lifts g3, n1, n2 and the p-well above vr2. First attempt: a
   wide junction clamp from g3 to vr2 left the well 0.29 V forward. Second
   attempt: a replica-biased PMOS clamp on n2 left it 0.24 V forward, because
   ms3 follows g3 as a source follower and outruns the clamp. Fix: the hold
   capacitor's rail plate hp is switched, at vr2 while the short is closed and
   at vr1 while it is open; hp falls fast at opening and rises as slowly as the
   g3 pull at closing, so opening moves g3 to near its divider level at once.
   The coupling capacitor went from 15 x 15 to 18 x 18 um, so a WE edge from
   vret to vh brings g3 back to vr2. stack_short_open_tb (fast) now gives the
   well 0.198 V reverse and g3 at 9.08 V, and stack_open_tb at typ, which did
   not finish before, gave a peak of 5.30 V and 0.23 V reverse. The peak that
   stack_short_open_tb prints, 5.71 V on the sink's mn3, comes from its ideal
   source turning on in 5 ns; the channel's source turns on slower (see the
   ls_top entry below), and the stress bench at fast gives 5.4311 V.

Hold plate of the short 5.7 V above vr1
   Seen: xhpn at 5.70 V in the stress bench (typ, 13.4 V, with the probes of
   the ground probes still void, see Integration and logic). Cause: while the short is closed, hp is held
   only by its slow pull-up, so a WE edge at closing, carried through the
   coupling and the hold capacitors in series, lifted g3 to its clamp and hp
   a further 0.6 V above it. Fix: a junction clamp from hp to vr2.

Source mp2 at 5.67 V when the source turns on into a low WE
   Seen: the stress bench (typ, 13.4 V), located by a folder run at 541.9 us,
   the anodic phase of the
   open-electrode cycle, which starts with WE near 0.75 V; 5.51 V at the
   start of the first calibration. Cause: with WE low, g3 rests on its vr1
   clamp, so n2 sits one Vsg above it while n1 sits one Vsg above vr2, and
   the turn-on current, which the charge on psrc swells, raised the Vsg of
   mp2 (W = 100 um) more than that of mp3 (W = 150 um). Fix: mp2 widened to
   W = 300 um. A folder run of the same deck with the wider mp2 gave 5.29 V
   for mp2 (5.16 V at the calibration start).

WE-end gate clamps of the source and sink 5.56 V from vr2
   Seen: the stress bench (typ, 13.4 V) with the two fixes above gave
   5.567 V on the source's xclamphi (gate at vr2, drain at g3), and with the
   source fixed, 5.557 V on the sink's. Cause: a fast WE fall on the open
   electrode pushes g3 down through its coupling capacitor, and the W = 20 um
   junction clamp to vr1 let it go 1.1 V below vr1. Fix: both low clamps
   widened to W = 80 um, as the high clamps. With the source clamp widened
   the fast corner gave 5.486 V, at the sink's clamp. With both widened the
   stress bench gives 5.4996 V at typ and 5.431 V at fast, both at the
   source's high clamp, whose gate is at vr2 while g3 still falls about
   1.03 V below vr1: the margin at typ was 0.4 mV, and is 0.6 mV with the
   later changes (5.4994 V).

Source mp3 at 5.84 V at slow when the source turns on into a low WE
   Seen: the stress bench at slow (ss, 0 C, 13.4 V) gave 5.85 V on the
   source's mp3, at 541.9 us and 811.9 us by a folder run, the anodic phases
   of the open
   cycles, which start with WE near 0.75 V; mp2 took 5.29 V at the same
   instant. Cause: psrc sits at vh while the source is off, and a fast mp1
   turn-on lets its charge reach n1 at once, so mp2 and mp3 share about
   11 V while both conduct hard. Attempts, each a folder run of the slow
   deck: mp3 widened to W = 300 um (5.54 V on mp3, 5.48 V on
   mp2), mp2 narrowed back to W = 200 um (5.81 V on mp3). Fix: the ls_top
   output that pulls the mp1 gate down is a weak 0.42/2 device, so the gate
   falls slowly and the charge reaches the open WE gradually; mp2 and mp3
   then stay at or under 5.26 V (folder run, slow). The charge mismatch at
   typ (stim bench) moved from 0.0458 % to 0.0493 %.

Short ms2 at 5.82 V at slow when the short closes on an open WE near 0 V
   Seen: the stress bench at slow (13.4 V), at 671.9 us by a folder run,
   where the short
   closes after the anodic-first open cycle, with WE at -0.01 V. The block
   deck stack_short_close_tb closes on 0.2 V too, but at the slow corner's
   own supply of 12.2 V, where it gave 5.35 V in the first cut's run. Cause: ms1 pulls n1 to vret at
   once while ms3, whose gate rests near vr1 with WE low, holds n2 near WE,
   so ms2 takes vret - WE. Attempts: the ms1 gate pull slowed from 0.42/1 to
   0.42/4, which gives 5.60 V on ms2 (folder run) and moves the peak to ms3 (5.62 V
   between gate and body, since g3 then rises ahead of WE); the hold plate's
   pull slowed as well (0.42/8), which gives 5.66 V on ms2 (folder run). The
   0.42/4 ms1
   pull is kept: the stress bench now gives 5.6186 V at slow (ms3, gate to
   body), 5.4994 V at typ and 5.4311 V at fast. Still open, and listed in
   signoff/pending.

WE-end gates rested where gmin put them
   Seen: in stack_idle_tb on the design before this entry (typ, rails at
   13.4 V, stacks off, WE at vret through 5 kOhm), the g3 nodes started 0.6 V
   below vr1 and 0.6 V above vr2 were still about 3.2 V apart after 0.4 ms (source 4.23 and 7.41 V, sink
   4.21 and 7.56 V, short 4.25 and 7.14 V), and with gmin at 1e-15 the
   operating point failed. Cause: with WE at vret each of the fourteen
   junctions of a divider string has about 0.16 V across it and carries
   femtoamperes, so gmin and leakage set g3. Fix: each divider is a pair of
   res_xhigh_po resistors, 49 MOhm in all, from WE to vret, with the
   capacitor pair in the same ratio. The source and sink use g3 = vret +
   0.4 (WE - vret), the short vret + (WE - vret) / 3 while open. A divider
   holds g3 through 12 MOhm (11 MOhm in the short), 80 000 times the
   conductance of gmin, carries no current at rest, and (WE - vret) / 49 MOhm
   away from it, at most 137 nA at 13.4 V. In stack_idle_tb both gmin values
   now give g3 = 6.700 V at rest in all three stacks, the two starting points
   meet within 20 mV after 0.11 ms (short), 0.13 ms (source) and 0.21 ms
   (sink) at typ, slow and fast, and g3 moves by less than 0.1 mV between
   1 ms and 2 ms after a WE step to 10.17 V. The ratio does not depend on the
   resistors' temperature coefficient, which this ngspice drops.

   The three dividers load WE like one 16 MOhm resistor to vret. During
   calibration, with WE near 1.5 V, they feed about 0.3 uA into the node, so
   the trim ends about 0.06 % of full scale away from a zero-current result.
   Between 1 kOhm and 5 kOhm they change the phase current by 0.02 %
   (compliance bench, slow: 0.0234 % against 0.0019 % before). An open WE
   relaxes towards vret with a time constant of about 80 us, so the stress
   bench's open-electrode edges now start nearer vret than before.

n-well junctions of the PMOS wells off the rails
   Seen: the wells of the stack PMOS whose body is a stack node had no
   junction to the substrate. The kit's combined library has no n-well to
   substrate diode, so the deep n-well to substrate diode (ps2dn) stands in,
   with the well's area folded into its perimeter as for the p-wells. Adding
   them showed two faults. The divider and keeper strings hold their inner
   wells on their own capacitance, so when n2 fell with an open WE, the
   keeper string of the sink and of the short kept 7.1 V across its first
   junction (folder run of the stress bench, ff, 0 C, 13.4 V, at 642 us). Fix:
   each keeper stage has its gate on its upper node, so its lower node
   follows a falling n2 through the channel.

Source and sink WE-end gate clamps 5.55 V from vr2 on a fast WE fall
   Seen: 5.548 V on the source's xclamphi at 729.9 us and 5.547 V on the
   sink's at 115.9 us (folder run of the stress bench, ff, 0 C, 13.4 V), 5.540
   V at slow, both where calibration starts with the electrode open and the
   sink pulls WE from about 6.7 V to 0.1 V in about 8 ns. Cause: g3 rested at
   (WE + vr1) / 2, 5.58 V, and the capacitor pair passes about 40 % of the
   fall, so g3 went about 1 V below vr1 before the clamp to vr1 caught it.
   Fix: g3 now rests at vret (entry above), and a fall from any settled WE to
   either rail leaves it between vr1 and vr2 with a margin. The same edges now
   give 5.327 V (ff, 0 C) and 5.273 V (ff, 85 C) on the source's xclamphi.

Short ms2 and ms3 at 5.6 V when closing on an open WE near 0 V
   Seen: 5.6186 V between gate and body of ms3 at 671.93 us and 5.603 V
   across ms2 (folder run of the stress bench, slow, 13.4 V). Cause: the ms2
   gate sat at vr1 in every state, so ms2 conducted only once ms1 had lifted
   n1 a threshold above vr1, 5.6 V at slow and cold, while ms3 held n2 at WE. No
   ramp rate of g1 avoids that threshold. Fix: the ms2 gate g2 is switched.
   Open, a weak PMOS holds it at vr1. Closed, a diode-connected PMOS holds it
   one threshold below vr1 against a 1.5 uA sink from short_on, so ms2
   conducts once n1 passes about vr1. A 0.2 pF capacitor from gsb moves g2 by
   1.1 V within the gsb edge, ahead of g1, and 0.5 pF to vr1 absorbs the kick
   from ms2 when an open WE swings n1 and n2 (without it g2 reached 5.50 V
   above ground at 811.9 us, folder run, ff, 0 C). Closing at 13.4 V and slow
   on WE at 0.28 V now gives 4.92 V on ms2 and 5.15 V between gate and body
   of ms3, and closing on WE near vh 4.92 V between gate and source of ms2
   (stack_short_close_tb, slow models, supply set to 13.4 V in a copy of the
   run deck). In the stress bench the dividers lift the open WE to about
   0.95 V before the short closes at 672 us, so the block testbench is the
   case near 0 V. The sink adds 0.7 uA to the supply overhead (stim bench,
   typ: 253.5 uA against 252.8 uA before these entries).

Short opening pushed 1.7 pC into WE
   Seen: 157 uA and 1.73 pC at 450.8 us, 1.1 us before the sink turns on
   (stim bench, typ, code-4 cycle, i_we of stim.dat). Cause: opening drops
   hp from vr2 to vr1, which moves g3 down by about 2.4 V, and xcouple passes
   that step to WE. Fix: a 0.36 pF capacitor from WE to gsb, which rises by
   vr2 - vr1 at the same edge. The pulse now carries 0.014 pC, with a peak of
   73 uA of the other sign, because the two edges are not simultaneous.

Current spikes at every phase onset
   Seen: the electrode current at the onset peaks at 2.33 times the level at
   code 31 and 14.0 times at code 4 in the cathodic phase, and at 2.08 and 6.8
   times in the anodic phase; above the level it carries 47 and 37 pC in the
   cathodic phase and 27 and 23 pC in the anodic phase (stim bench, typ,
   i_we of stim.dat; 2.37, 15.8, 2.20 and 7.5 times on the design before
   these entries). Cause: while its stack is off each mirror output sits in
   deep triode (x at 0 V, psrc at vh) and must be brought into saturation
   with charge taken from WE. In the sink, mn1 connects x to WE through the
   stack, WE falls from 6.4 V to 1.7 V within 4 ns at code 4, x rises to 3.0
   V, and the tail of the output devices kicks nm up by 0.11 V. In the
   source, psrc falls from 12.8 to 9.6 V, the tail from 12.8 to 11.65 V, and
   the output devices kick the mirror gate down by 0.31 V. The stack nodes
   move the other way and lower the spikes. Attempt: 200 pF from the source
   mirror gate to vh (folder run, typ) lowered the anodic code-4 charge from
   23 to 17 pC only. Not fixed: to remove the charge, a mirror must stay in
   saturation while its stack is off, which costs its full current for three
   quarters of the cycle, or its gate must be switched instead of its output.
   The sink's share follows the sink mirror's output capacitance.

Stress bench with gmin at 1e-15
   The stress bench now runs with ``.option gmin=1e-15``, a thousandth of
   ngspice's default, so that a node that only gmin holds changes the peak.
   The table gives the sign-off runs (``signoff sim signoff/stimulator.toml
   stress --corner ...``, with ``--at temp=0`` for the two cold rows) and
   folder runs of the same design with the default gmin, which also give the
   instant of the peak. Every row is at 13.4 V.

   .. list-table::
      :header-rows: 1

      * - Process, temperature
        - Peak, gmin 1e-15
        - Peak, gmin 1e-12
        - Device and terminals, instant
        - Largest in the stacks
      * - tt, 37 C (typ)
        - 5.3123 V
        - 5.3140 V
        - xsht.xhpp, drain to source, 771.9 us
        - the same
      * - ss, 0 C (slow)
        - 5.3917 V
        - 5.3917 V
        - xhvp.xlower, drain to source, 114.1 us
        - 5.366 V, xsht.xhpp, 771.9 us
      * - ff, 85 C (fast)
        - 5.2878 V
        - 5.2880 V
        - xbias.xsinkcmp, drain to source, 111.9 us
        - 5.273 V, xsrc.xclamphi, 729.9 us
      * - tt, 0 C
        - 5.3608 V
        - 5.3606 V
        - xsht.xhpp, drain to source, 771.9 us
        - the same
      * - ff, 0 C
        - 5.3620 V
        - 5.3620 V
        - xsht.xhpp, drain to source, 771.9 us
        - the same

   The peak on xhpp is where the cathodic-first open cycle starts at 770 us:
   the sink pulls WE from vret to 0 V within 10 ns, and the hold plate of the
   short dips below vr1 before xhpn pulls it back.

Stress coverage, open electrode and the drawn stacks
----------------------------------------------------

These entries come from the review of the signed-off channel (D1 to D6 in
doc/design_review.rst) and from drawing the three output stacks.

A MIM capacitor across two tiers
   Seen: the short's compensation capacitor sat between WE and gsb, so with
   the short open it carried vr2 - WE: 9.06 V in the open-electrode bench (typ,
   13.4 V), where nothing had probed it. Cause: the stress probes knew only
   transistors and p-well junctions. Fix: the compensation is a pair of equal
   capacitors in series, WE to cm to gsb, whose midpoint cm a divider of the
   same ratio (two 33 MOhm poly resistors) holds at (WE + gsb) / 2, so either
   capacitor carries at most half of WE - gsb, 4.47 V at 13.4 V, at DC and on
   any edge. The divider feeds about 0.1 uA from gsb into WE while the
   calibration node sits near vcm, and the model carries it (comp_mohm).

Stress probes that skipped passive devices
   Seen: the probe script judged transistors and reported p-wells, and skipped
   every other kit device. Fix: it classes every kit device of the netlist, 5 V
   and 1.8 V transistors, MIM capacitors (plate to plate) and poly and metal
   resistors (end to end) into peak_v, and p-well and n-well junctions
   (forward and reverse, both reported), and stops on a kit device it has no
   rule for. The channel's netlist gives 693 5 V and 30 1.8 V transistors, 62 MIM
   capacitors, 9 resistors, 16 p-well and 34 n-well junctions, which the
   stress and open-electrode benches print. test_stress_probes covers each class,
   each in both orders where the script picks a worst, and an unknown kit
   device.

Peaks read at the trapezoidal rule's ringing
   Seen: the stress bench at fast, 13.4 V and 0 C (design of the signed-off
   channel, folder run) gave peak_v 5.3433 V and peak_thin_v 2.072 V with the
   trapezoidal rule and a 0.4 us maximum step, and 5.3404 V and 1.991 V with
   gear at the same step, in 9.6 minutes of CPU instead of 8. Fix: the stress
   and open-electrode benches integrate with gear. A run of the same bench with
   the maximum step cut fourfold, to 0.1 us, was started and stopped
   unfinished, so no step cut is recorded for gear. With the three stacks
   drawn, gear at 0.4 us gives 5.2906 V and 8.6 mV over the logic supply at
   fast and 0 C, and 5.2095 V and 7.0 mV at fast and 85 C (folder runs of the
   decks of commit 9ad0960). The open-electrode bench runs at a 0.1 us maximum
   step: against a run at 0.4 us, a fourfold cut, peak_v moved by at most
   0.13 mV and the largest p-well forward bias by at most 4 mV at typ, slow
   and fast, but the 1.8 V peak at fast fell from 2.102 to 1.986 V, so 0.4 us
   was not converged there (folder runs of the decks of commit 9ad0960
   against its CI run).

mn3's p-well forward with WE at vh
   Seen: the sink's WE-end divider put g3 at vret + 0.4 (WE - vret), above vr2
   when WE passes 12.3 V, so with the sink off and WE at 13.4 V the high clamp
   held g3 a junction above vr2 and the follower mn3 lifted n2, and with it
   mn3's p-well, 0.31 V (tt), 0.29 V (ss) and 0.33 V (ff) forward to its deep
   n-well at 0 C (scratch deck, WE held at 13.4 V). With the tissue open the
   open-electrode bench (typ) gave 0.20 V, and the review saw ngspice stop there.
   Fix: the sink's divider is a third, g3 = vret + (WE - vret) / 3, which meets
   vr2 as WE meets vh, so the follower holds n2 just below vr2. The same deck
   then gives the p-well 0.04 to 0.12 V reverse at ss, tt and ff, 0 and 85 C,
   and mn3 4.5 V from drain to source.

mn3 and ms3 5.4 to 5.6 V from drain to source on a fast WE rise
   Seen: an anodic phase into an open electrode lifts WE from vret to vh within
   about 30 ns. The short's ms3 took 5.64 V from WE to its source n2 (stress
   bench, slow, 13.4 V, at 601.95 us), and the sink's mn3 5.36 V (open-electrode
   bench, typ). Cause: n2 follows g3 through the device as a source follower,
   which needs a threshold of gate drive to slew the p-well's junction
   capacitance, so n2 lags g3 by about 0.9 V during the edge while WE is
   already at vh. Fix: the divider capacitors couple a fast edge somewhat above
   the resistors' third, so that g3 runs ahead. The short's pair is 14 and 21 units
   (it was 12 and 23), and the scratch deck at ss and 0 C gives ms3 5.38,
   5.22, 5.06 and 4.90 V for 12, 13, 14 and 15 coupling units. The short's
   p-well follows the lower of WE and n2, so running ahead costs it nothing.
   Attempt on the sink: the same coupling (2 and 4 units, 110 to 114 % of the
   DC ratio once extracted) lifted n2 above vr2 on the same edges, and mn3's
   p-well went 0.12 V forward (stress bench, typ), 0.137 V (fast, 0 C), 0.133 V
   (open-electrode bench, fast), and ngspice stopped at that junction (stress bench,
   fast, 85 C, 561.9 us). A capacitor from WE to n2 was tried in the scratch
   deck: 6 x 6 um left mn3 at 5.25 V (ss, 0 C) with the well 0.015 V reverse
   (ff, 85 C), and 6.5 x 6.5 um put the well 0.09 V forward, too narrow a
   window to build. Fix: the sink's pair is 4 and 9 units of 10 x 10 um, so
   its fast ratio sits a few percent above the DC third (101.9 to 108.8 % of
   it, stack_sink configuration, extracted). Scratch decks with 400 um2
   against 880 to 900 um2 gave mn3 5.31 to 5.36 V at ss and 0 C and the well
   0.04 V reverse at ff and 85 C.
   In the channel no run of the stress or open-electrode bench then finds the
   sink's p-well forward, and the largest stress at slow, 5.33 V, sits on the
   source stack's WE-end gate clamp (stress and open-electrode benches, 13.4 V,
   extracted stacks).

Comparator bias sink kicked above vr1 at enable
   Seen: the drain of the comparator's bias sink (ibcmp) rose from 1.9 V to
   5.41 V in 0.3 ns at the enable edge, 0.95 V above vr1, and put 5.41 V across
   the bias block's xsinkcmp (open-electrode bench, typ, 42.41 us). Cause: with cal
   low nothing held that node, since the comparator's switch to it and the
   sink were both off, and the sink's gate edge kicked it. Fix: an off switch
   (0.42/0.5 on calb) holds it at vss with cal low, as the comparator's other
   off switches hold theirs.

Rail tolerance of 0.3 V
   Seen: with vr1 0.3 V low and vr2 0.3 V high the short's hold-plate switch
   took 5.91 V (review of the signed-off channel, fast, 0 C). Cause: the
   middle tier widens by both errors, and the hold plate dips below vr1 when a
   fast WE fall pulls g3 down through the hold capacitor. Fix: the hold
   plate's pull-down xhpn is 16 um wide (it was 2 um), and the datasheet
   requires 0.1 V on each rail, which the open-electrode bench runs as row
   rail_tolerance (vr1 0.1 V low, vr2 and vret 0.1 V high, every corner at
   0 C).
   The open-electrode bench so gives 5.413, 5.408 and 5.426 V at typ, slow and
   fast, each at 0 C, on the source stack's low gate clamp at typ and fast
   and the source level shifter's xdna at slow (CI run of commit 9d70611,
   schematic with the drawn blocks extracted).

n-well junctions forward-biased, reported without a row
   The probes now report the n-well and deep n-well junctions to the
   substrate. Two go forward. The comparator's tail well goes 0.16 to 0.21 V
   below vss at the calibration start, when cal turns the tail source on while
   the sink pulls x and the sensed input down within nanoseconds (open-electrode
   bench, every corner). The source mirror's gate well goes 0.67 V below vss at
   the end of the power-down ramp (stress bench, slow, 960 us). Neither is
   judged by a row, and both are left as they are: the first carries
   picoamperes, and the second happens with every supply below 0.1 V.

Sink mirror GDS with 26 CIF errors
   Seen: "CIF error in cell sink_mirror, layer HVI: parent and child disagree
   on CIF" 26 times when the layout was written. Cause: Magic derives the
   thick-oxide layer cell by cell, and siblings closer than its spacing rule
   keep separate shapes. Fix: the script flattens the cell before writing, as
   the DAC array's does, and fails on any Magic feedback. `make layout` now
   prints no error, and DRC and LVS still pass (sink_mirror configuration).

Poly resistors lost their implant in the GDS
   Seen: the first drawn stacks' xhigh_po resistors came back from LVS as
   res_generic_po. Cause: after a full-rule `drc check` in the same Magic
   session, `gds write` leaves out the resistor implant layer (79/20). Fix:
   the stack scripts write the GDS first and then check the same flat cell,
   deleting the GDS on any error.

Divider capacitors that LVS could not match
   Seen: a 17 x 17 um coupling capacitor drawn as 12 units of 4.9 um, and
   20 x 20 um as 5 units of 9 um, failed LVS. Cause: LVS merges parallel
   capacitors only when their w and l are equal, and compares the summed area
   within 1 %. Fix: every divider capacitor pair is written in the schematic
   as the unit instances that are drawn.

Substrate label on an isolated piece
   Seen: the first source stack passed LVS while its extracted netlist reported
   an untied substrate. Cause: the kit's guard ring has no metal 1, and the vss
   label sat on a piece of metal that did not reach it. Fix: a contact under
   the label. No extracted netlist of the five drawn blocks reports an untied
   substrate now.

1.8 V DAC drivers 90 to 125 mV outside the supply
   Seen: with gear the stress bench gave thin_over_mv 91 mV at slow and 70 mV
   at tt and 0 C, on the DAC's xbufp0 and xbufp1 (extracted DAC). A DAC-alone
   bench that toggles every bit with 1 ns edges (switching bench, new) gave
   124.6 mV at slow (xbufn0), 67.4 mV at typ and 44.2 mV at fast. Cause: the
   logic's 1 ns edges ran through each bit's inverter into the buffer, whose
   gate-drain capacitance kicked dp past a rail before the buffer answered,
   and the small bits' dp and dn carried a few femtofarads. Attempt: 20 fF on
   dp alone left 51 mV at slow. Fix: every first inverter is the smallest
   device (0.42/0.15), so dn moves slowly, and MIM hold capacitors to vss sit
   on dn and dp of bits 0 and 1 (40 fF each) and 2 (20 fF) and on dn3 (20 fF),
   in bit columns widened from 3.8 to 10.2 um within the array's outline. The
   switching bench now gives 19.2, 15.6 and 14.6 mV at slow, typ and fast
   (gear, 10 ps maximum step, which a cut to 2.5 ps moves by 0.1 mV), and the
   row thin_overshoot of the DAC's configuration judges it. The nominal INL
   did not move. unit_inl over the 20 samples moved from 0.016 to 0.088 LSB to
   0.036 to 0.142 LSB, because the extraction's new device order hands each
   unit other mismatch draws; over 100 samples the mean went from 0.061 to
   0.067 LSB and sigma from 0.025 to 0.027 LSB.

Channel runs twice as long with the stacks extracted
   Seen: an open-electrode run at typ took 480 s of CPU with the three stacks
   extracted and 230 s with their schematics, and 237 s with only the short
   extracted (folder run). Cause: the source's and the sink's divider resistors
   were drawn as 67 and 92 short units joined by metal, and every joint became a
   node with a few tenths of a femtofarad and hundreds of kOhm on each side,
   whose time constant of about 0.1 ns held the time step down on every edge.
   Fix: every divider resistor is drawn as a few equal snakes, as the short's
   were from the start. The extracted source stack now has 5 resistors and 3
   resistor nodes (it had 67 and 65), the sink 5 and 1 (92 and 88). In
   the CI run of commit 9d70611 a stress run took 735 to 927 s and an
   open-electrode run 309 to 357 s, eight runs at once.

CI over 30 minutes with the stacks extracted
   Seen: CI on commit 8e7efaa took 2,376 s. A stim mismatch sample took 189 s
   of CPU, 124 s of it in the first 45 us, up to the end of calibration (2,916
   of its 4,223 time points), and a stress run at fast took 910 to 924 s
   (folder runs, eight at once: typ sample 1 of the stim deck of commit
   8e7efaa, and the stress deck of commit 9ad0960 at fast and 13.4 V). Cause:
   with any XSPICE A device in the circuit ngspice lowers the truncation-error
   tolerance trtol from 7 to 1 for the whole circuit, and each logic edge in
   calibration then took steps of a tenth of a picosecond. Fix: the stim and
   cal benches, whose figures are charges, currents, times and trim decisions,
   set xtrtol=7, the analog default. The sample then took 92 s and 1,868
   points, and its charge mismatch moved from 0.0417 to 0.0468 %, its residual
   from 0.045 to 0.138 mV, and its trim code and calibration time not at all;
   at typ the nominal run gives 0.0097 % (0.0154 % before), 253.5 uA of
   overhead and 494.92 uA full scale in 159 s (signoff sim on the benches of
   commit 9ad0960), and slow and fast meet every row. The stress and
   open-electrode benches keep trtol at 1, because their figures are peaks:
   with xtrtol=7 the stress bench at fast and 0 C gave 171 mV over the logic
   supply on the DAC's xbufp1 (188 mV at a 0.1 us maximum step) against 8.6 mV
   with trtol at 1, and at fast and 85 C it stopped with a time step too small
   at 932 us; with xtrtol=3 at fast and 85 C it gave 12.29 V on the source's
   xmp3 (folder runs of the stress deck of commit 9ad0960 with xtrtol set).
   The inl bench, whose 40 operating points each failed a plain Newton start
   before gmin stepping, now starts them at gmin stepping: a sample took 25 s
   instead of 39 s with the same currents at every code and trim step but the
   96 pA at code 0, which moved by 0.03 pA (folder run of sample 1 of the inl
   deck of the CI run of commit 9ad0960). In the stress bench the first 200
   us, with its three calibrations, held 6,015 of 15,079 time points (folder
   runs stopped at 200, 480, 720 and 980 us, on a stress deck left from a run
   before the stacks were drawn, whose commit was not recorded), and the bench
   no longer runs a normal calibration between the second railed one and the
   full-scale cycle, which now runs on the trim that the railed one leaves;
   the calibration that starts with WE near vh stays. signoff_all also starts
   the drawn blocks' configurations only when the channel's spec group has
   ended, so that they run beside its faults. CI on commit 9d70611 took 1,744
   s (spec group 1,400 s, faults 312 s, 11,499 s of CPU), against 2,068 s on
   commit 9ad0960, which had folder runs beside it, and 2,376 s on commit
   8e7efaa.

Compliance run stopped at fast
   Seen: in the CI runs of commits 8e7efaa and 9ad0960 the compliance bench at
   fast stopped at 3.25 us with a time step too small at the sink's mn3 p-well
   junction (xwellmn3), so compliance had no value at fast. Cause: the bench
   stands in for the logic and raised bias_en, the code and the trim with the
   supply ramp, against the datasheet's power-up order, which raises enable
   after the supplies; the current path then came up while the rails ramped.
   Fix: the bench raises those inputs from 7 to 8 us, after the 5 us ramp, as
   the stim bench raises enable at 8 us; the run at fast then finishes (folder
   run of the compliance deck of the CI run of commit 9ad0960, inputs moved),
   and compliance at fast is 0.0609 % in the CI run of commit 9d70611. Enable
   high during the supply ramp is not simulated.

Calibration run void at slow
   Seen: in the CI run of commit 8e7efaa the cal bench at slow printed "Error:
   3.81897e+169, 2 out of range for ^" in the short's extracted divider
   resistor (x55) while it found its operating point, so signoff voided the
   run, cal_decisions had no value at slow, and the planted comparator fault
   could not be judged; the same deck without the settings that signoff gives
   ngspice (among them the hsa compatibility mode) showed no error (folder run
   of the slow cal deck of commit 8e7efaa). Cause: from all-zero supplies the
   plain Newton start took an iterate with a huge voltage across a
   res_xhigh_po body, whose voltage coefficient squares it; gmin stepping then
   found the right point, every node within 1.1 V of ground (iref's diode).
   Fix: the benches that power up from zero supplies start the operating point
   at gmin stepping (option noopiter). An operating point of the same deck
   with it ends at the same node voltages with no error (folder run), and the
   whole cal bench at slow is met: no wrong decision, the least drift 128.6 mV
   (signoff sim on the benches of commit 9ad0960).

Short's p-well forward after a fast WE rise, open
   Seen: the short's ms3 p-well pw3 goes 0.12 V forward to its deep n-well at
   typ and 0.175 V at fast and 85 C (stress bench, 819.9 us), and 0.133 V
   with the electrode open at fast (open-electrode bench), against the 0.1 V of rows
   well_forward and open_electrode_wells. Cause: an anodic phase lifts the open WE
   from 2.4 V to vh within nanoseconds, the short's g3, coupled about 15 %
   above its DC third, jumps to 9.43 V, and n2, which pw3 follows while WE is
   high, climbs to 9.05 V, 0.12 V over vr2, and stays there while g3 relaxes
   with the divider's 17 us. The coupling cannot be lowered much, because it
   is what keeps ms3 within 5.5 V on the same edge at slow, and n2 follows g3
   fastest where the well goes forward (85 C) and slowest where ms3 is most
   stressed (0 C). Attempts, each recorded above or run in the scratch deck
   with a rise from 2.4 V to vh added:
   (1) 12 and 23 units: the well stays reverse, but ms3 takes 5.64 V at slow
   (stress bench); 13 and 22 units give 5.22 V against 5.06 V for 14 and 21
   in the deck, where the channel adds about 0.27 V.
   (2) A hard clamp on g3 at 0.17 V under vr2 (a PMOS biased from a replica
   diode on vr2), reached through 200 kOhm so that the edge keeps its boost:
   g3 is back under vr2 within 3 us, but at ff and 85 C n2 follows it within
   300 ns, and the well still goes 0.18 V forward.
   (3) ms3's deep n-well tied to g3 instead of vr2: the junction now couples
   n2 to g3 and ms3 gains 0.2 V of margin, but n2 stays up when g3 relaxes,
   and the well goes 0.03, 0.13 and 0.18 V forward at ss and 0 C, tt and ff
   and 85 C with 14 and 21 units (0.11 V at ff with 12 and 23).
   Not fixed: 14 and 21 units are kept for the stress margin of a
   specification row, and the two rows stand open with these figures. At
   0.18 V the junction carries picoamperes. A fix would hold n2, not g3, at
   vr2 with a clamp that no terminal of reaches more than 5.5 V from n2 over
   its 0 to 9 V range, which needs a bias that follows WE.

Drawn divider snakes over 5.5 V at every calibration start
   Seen: the stress probes were written from the schematics, where each
   divider leg of an output stack is one resistor, so inside the extracted
   stacks they never read the joint between two drawn snakes. With the probes
   walking the extracted netlists, the WE-end snake of the short's
   charge-return leg (xrcmwe) took 9.42 V in the stress bench at fast and
   10.29 V at slow, and 7.34 V with the electrode open at fast (folder runs of
   the channel decks of commit e496a4d with the new probes, schematic with
   the drawn blocks extracted). Cause: each leg is drawn as two or three
   snakes in series, and the snakes' own capacitance (0.31 pF for a 2233 um
   snake, 0.19 pF for 1350 um, from the kit's resistor model) holds each joint
   for microseconds, while WE slews the supply in about 40 ns at a
   calibration start or into an open electrode. The WE-end snake so carries
   nearly the whole edge. Fix: the probes read the extracted netlist of every
   drawn block, and a MIM capacitor from WE to each lagging joint carries it
   along a share of every WE edge (short xjwe 10 x 10 um and xjcm 15 x 15 um,
   sink xjwe 11 x 11 um, source xjwe1 11.5 x 11.5 um and xjwe2 7.7 x 7.7 um).
   In the CI run of commit f2649b5 (schematic with the drawn blocks
   extracted) the stress bench gives peak_v 5.339, 5.369 and 5.287 V at typ,
   slow and fast, on the gsb-end snake of the short's xrcmgs, the
   open-electrode bench 5.206, 5.327 and 5.159 V, and rail_tolerance 5.377,
   5.407 and 5.396 V. In the folder runs of the stress deck with the short's
   xjwe at 10 um (below) no WE-end snake of the three stacks passed 5.0 V.

Joint capacitors that raised the fast ratios
   Seen: with joint shares near 0.5 and the divider capacitors as they were,
   the sink's and the source's fall_ratio at fast read 110.46 % and 105.3 %,
   against 110 % and 105 % (folder runs of the ratio benches on extracted
   netlists edited by hand). Cause: after an edge each joint pulls g3 towards
   WE through the snake below it. Fix: trim capacitors from g3 to vret (sink
   4.5 x 4.5 um, source 5.2 x 5.2 um). The short's unit array went from 14
   and 21 to 13 and 22 units (next entry), which left its rise_ratio at slow
   at 108.75 %, against 109 % (folder run, extracted netlist with the trim
   removed), so a trim of 2.5 x 2.5 um from WE to g3 puts it back. The stack
   configurations now give 102.25 to 102.7 % (source), 101.65 to 109.1 %
   (sink) and 109.75 to 112.87 % (short) (CI run of commit f2649b5,
   extracted layouts).

Short's p-well further forward with the joint capacitors
   Seen: the same joint pull holds the short's g3 up for longer after an
   anodic edge into an open electrode, and with it n2 and pw3. With shares
   near 0.5 and 14 and 21 units, pw3 went 0.210 V forward at fast, 0.180 V
   at fast and 0 C and 0.198 V with the electrode open (folder runs,
   extracted netlists edited by hand), where the largest forward bias was
   0.175, 0.094 and 0.133 V in the CI run of commit 13a9e84. With 13 and 22 units, the 2.5 um trim and
   xjwe at 12.5 um (share 0.5) drawn, it went 0.191 V at fast, 0.138 V at
   typ and 0.105 V at fast and 0 C, which missed well_forward_cold (signoff
   sim of the stress bench, schematic with the drawn blocks extracted).
   Cause: the larger the joint's share, the more current its lower snake
   feeds g3 after the edge. Fix: xjwe is 10 x 10 um (share 0.4), which still
   keeps the WE-end snakes below 5.0 V. At 11 um pw3 went 0.180,
   0.110 and 0.074 V, at 10 um 0.172, 0.092 and 0.054 V (folder runs of the
   stress deck, drawn layout with the extracted xjwe edited). In the CI run
   of commit f2649b5 (schematic with the drawn blocks extracted) pw3 goes
   0.171 V forward at fast, 0.090 V at typ, now within well_forward, and
   0.101 V with the electrode open at fast, and the largest forward bias at
   fast and 0 C is the sink's mn3 well at 0.095 V. A folder run of the stress
   deck at fast with the short's keepwell string ten times wider (4.2 um),
   on the 12.5 um xjwe, put pw3 at 0.0995 V. That string is not built.

Layout errors while drawing the joint capacitors
   Seen: the short stack's script gave 1260 DRC errors once the joint
   capacitors were placed, and the sink's gave 16 errors of capm.11
   (Magic's full rules). Cause: in the short, the new placement loop reused
   the variables that held the snake's outline, which the script read again
   afterwards. In the sink, a capacitor plate was laid over the vret bar,
   and every metal 3 edge that faces a capacitor must stand 1.34 um off it.
   Fix: the short's capacitor rows are placed by one procedure with its own
   variables, and the sink's trim capacitor sits 1.4 um off the bar with a
   metal 3 stub to it. Both scripts now report 0 DRC errors.

Bias, mirrors and level shifters
--------------------------------

n-well junctions of the cascode and crossing PMOS
   The PMOS whose body is not on a rail now have their n-well to substrate
   junctions: the cascode wells of pmirror (gate, tailsrc, tailcopy), both
   wells of hv_cascode_p (pcopy, mid), and the crossing PMOS of ls_mid and
   ls_top (mid, midb, top, topb). The deep n-well to substrate diode (ps2dn)
   stands in, as in the stacks. pmirror and hv_cascode_p gained a vss port
   for them.

Upper down-path PMOS at 5.62 V at the enable edge
   Seen: 5.617 V across xupper of hv_cascode_p at 114.02 us, once its wells
   had their junctions (folder run of the stress bench, slow, 13.4 V, run to
   130 us). Cause: with enable low, pcopy and mid float, and their wells hold
   them near 7.3 V and 3.9 V as the supply ramps. At enable pcopy rises to
   vr2 plus a threshold before xupper conducts, while mid stays low. Fix: a
   junction keeper in each well holds pcopy above vr2 and mid above vr1, less
   a junction, and 0.2 pF from pcopy to mid makes mid follow pcopy's edge.
   The enable edge now gives 5.392 V on xlower (slow), as before the wells
   were added.

Level shifters and comparator
-----------------------------

Crossing PMOS overstressed in ls_mid
   Seen: 5.07 V (ls_mid_tb, typ). Cause: the lower driver pulled the crossing
   node to 0 V while the PMOS source sat at vr1 + Vt. Fix: the driver's
   pull-down is a PMOS, so the node stops near 1.4 V.

ls_mid latch stuck half-way with 39 uA static current
   Seen in ls_mid_tb. Cause: the tier-1 NMOS was still on at the level where the crossing PMOS cuts
   off. Fix: tier-1 NMOS 0.42/4 and PMOS 0.42/6.

ls_top delay of 81 ns at slow
   Cause: each driver's pull-up waited for the slow rise of its latch node.
   Fix: the pull-up gates come from an inverter of the fast-falling node, which
   gives 56 ns (ls_top_tb, slow).

1.8 V input inverter above 1.98 V
   Cause: its own Miller kick from a 5 ns input edge reached 1.981 V at fast
   (level-shifter testbenches).
   Fix: a thick-oxide inverter on vdd.

vr1 latch node kicked to -0.6 V
   Cause: the set and reset devices were too strong for the latch. Fix:
   0.42/0.5 devices, which leave -0.35 V at fast (level-shifter
   testbenches).

Comparator latch stuck at its metastable point for 450 ns
   Cause: a StrongARM on 1.8 V with 3 mV of imbalance, whose unstable mode the
   integrator damped (comparator_tb). Lowering the preamplifier's output level fixed that but
   made the 1.8 V latch nodes overshoot vdd to 2.09 V. Fix: the latch runs on
   vr1 with thick-oxide devices, and the strobe is shifted up inside the block.

Hold latch metastable at the operating point, 105 uA from vdd
   Seen in comparator_tb (fast). Fix: the NAND hold latch was removed, and out is an inverter of one latch
   node, so out is valid only while the strobe is high.

vcm spread of 0.2 V over corners
   Seen in comparator_tb over the three corners. Cause: an NMOS and PMOS
   diode stack that the clamps could not track. Fix: a
   single long NMOS diode for vcm, and a long NMOS diode under the high-clamp
   replica.

High clamp overshoot to 2.19 V on a 100 uA step
   Seen in comparator_clamp_tb. Cause: the clamp's Cgs bootstrapped its
   high-impedance gate. Fix: 1.8 pF MOS
   capacitors on both clamp gates.

Zero-input drift of 6.5 mV at fast
   Cause: the low clamp's leakage near vcm. Fix: vcm recentred between the
   clamps, which leaves -1.5 to +2.6 mV (comparator_tb, all three corners).

Comparator wells on signal nodes had no junction
   Seen: the n-wells of the vcm follower's PMOS (body vcm), of its level
   diode (body vm) and of the input pair (body tail) had no junction to the
   substrate in the schematic, so those nodes missed its capacitance and
   leakage. Fix: a junction diode from vss to each of the three wells, its
   area folded into an equivalent perimeter as for the level shifters'
   p-wells. The kit's combined library has no n-well to substrate diode, and
   the deep n-well to substrate diode (ps2dn) stands in, as in the other
   blocks (a p+ to n-well diode, pd2nw, stood in at first). With them and the
   tail's off switch below, comparator_tb decides all six slots right, with a
   zero-input drift of -0.31, -1.86 and +4.26 mV (typ, slow, fast, schematic,
   ``signoff sim benches/blocks.toml comparator_tb``, ps2dn).

Tail well forward at power-down
   Seen: with the well diodes in, the stress bench (typ, 13.4 V, extracted DAC
   array) stopped at 938.5 us, in the supply's ramp down, with a collapsed
   timestep at the tail well's diode. comparator_ramp_tb repeats it at 79.9 us
   with tail at -0.26 V, and the diode stalls there with its drawn area too.
   Cause: while cal is low nothing holds tail, and the falling vr1 pulls it
   below vss through xsrct; without the diode it reached -0.79 V in the same
   testbench. Fix: an off switch (0.42/0.5 on calb) holds tail at vss while cal
   is low, as the block's other off switches hold xs and vcm. comparator_ramp_tb
   (up over 100 us, down over 100 us) now takes tail no lower than -0.063,
   -0.088 and -0.041 V (typ, slow, fast, schematic, pd2nw), and -0.055,
   -0.077 and -0.034 V with ps2dn (``signoff sim benches/blocks.toml
   comparator_ramp_tb``). The stress bench at typ finished with a peak of
   5.4962 V on the design of that time.

Integration and logic
---------------------

Logic never clocked in the first co-simulation
   Cause: d_cosim takes the bits of a vector most significant first, and the
   first wiring listed clk first, so clk landed on the comparator input. Fix:
   spice/logic.spice lists every vector most significant bit first.

Operating points of the INL bench at 0 V supply
   Seen: -567 mA at psrc (inl bench, typ). Cause: the bench supply was a ramp, whose value at
   t = 0 is what an operating point sees. Fix: the supply sources carry their
   settled value as their DC value.

Stress injection into an open WE reached 14.6 V
   Seen: a peak of 6.64 V on the sink's mn3 at 111 us in the stress bench
   (typ, 13.4 V).
   Cause: the bench's +50 uA current into WE started before calibration had
   turned on the preset and clamp, so it charged the open WE above vh. Fix:
   each injection now starts after its calibration has begun and ends before it
   finishes (116 to 141 us and 157 to 183 us).

Phase level taken from spikes at the phase edges
   Seen: charge figures that moved with the edge shape. Cause: the
   measurement took the phase level as the mean over the window, which the
   edges pull. Fix: the level is the median inside the window.

Co-simulation slow and stopped by time reversal
   Seen: an analog clock source forced 5 ns steps all through the stim bench
   (typ),
   and d_cosim stopped with time reversal errors from the Icarus shim. Fix:
   the clock is a digital oscillator on a digital port, and the logic model
   has a delay of 400 ns, no less than the longest analog step, so the
   co-simulator never has to step back.

p-well junctions stalled the simulator at area 1e-6
   Fix: token area 1e-12 with the real perimeter for every p-well to deep
   n-well junction, and abstol 1e-11 in the channel benches.

Stress probes on the ground node were void
   Seen: 1054 ngspice errors at the end of a completed stress run, each a
   probe that names vss. Cause: the probes name the channel's nets by its
   port names, and the bench tied the channel's ground to node 0, so every
   probe that used vss was invalid and the printed peak left those devices
   out (seen in a folder run of the stress bench at typ). Fix: the bench
   names its ground node vss and ties it to 0 through a
   0 V source. The sign-off voids a run with ngspice errors, so this cannot
   pass unseen there.

Power-down with the short open stalled the stress run
   Seen: the stress bench stopped at 865 us with a collapsed timestep at the
   ms3 p-well junction, with the supply near 2 V. Cause: after the
   recalibration the short stays open until a cycle has run, so the open WE
   floats at about 1.5 to 2.5 V while vr2 falls below it, and the ms3 p-well,
   which follows WE, goes 0.2 V forward into its deep n-well at vr2. The
   forward bias is small and the supply is nearly off, but the token-area
   junction model stalls in it. A folder run of the same deck, without added
   measurements, finished, with -0.21 V on that junction. Fix in the bench: the
   sequence ends, as the plan's does, with an open-electrode cycle, so the
   short is closed when the supply ramps down. A power-down with the short
   open and the electrode floating is not simulated.

Compliance bench did not finish at typ
   Seen: the compliance bench at typ ran out its 30 minutes on the design with
   the widened clamps and mp2, before the slow source edge and ms1 pull, while
   slow and fast finished in about 3 minutes. Its log ends after the operating
   point, so where it stalled is not known. On the design as committed it
   finishes in 50 s (0.0076 %), and in the CI run too. No fix was made for it:
   a recurrence fails the sign-off as a time-out.

Calibration decision taken on the edge that dropped the strobe
   Seen: DECIDE sampled comp on the rising clock edge that also cleared the
   strobe, and comp, an inverter of one latch node, is valid only while the
   strobe is high. With the logic's outputs delayed by 10 ns, the strobe fell
   10.5 ns after the sampling edge and comp 1.2 ns later (cal bench, typ, with
   the old logic in a scratch copy). The 400 ns delay of the other benches hid
   this, and in silicon only a register's clock-to-output time and about a
   nanosecond of comparator reset stand between comp and the register's hold
   time. Fix: the strobe is the OR of its rising-edge register and a
   falling-edge copy of it, so it falls half a clock after the decision, and
   comp now stays valid 511.7 ns past the sampling edge (cal bench, typ). The
   search keeps its 31 clocks. The logic bench checks that each of the six
   strobes is 1.5 clocks long and falls on a falling edge, which the old logic
   fails (0 of 6).

Cal bench with a 10 ns logic delay
   The cal bench runs one calibration on the stim bench's channel with the
   electrode open, the logic's outputs delayed by 10 ns (the deck sets
   logic_delay after it includes spice/logic.spice) and a maximum step of
   10 ns, in about 2 minutes a corner. scripts/measure_cal.tcl judges each kept
   trim bit against the sign of the node's drift from the preset's opening to
   the strobe, wherever that drift exceeds 20 mV, and the row cal_decisions
   allows no wrong decision. The runs below are on the schematic with the
   extracted DAC array (``signoff sim signoff/stimulator.toml cal --corner
   ...``).

   ======== ========= ================ =============== =================
   corner   trim code calibration (us) wrong decisions least drift (mV)
   ======== ========= ================ =============== =================
   typ      32        30.508           0 of 6          142.1
   slow     32        30.508           0 of 6          128.2
   fast     32        30.508           0 of 6          37.7
   ======== ========= ================ =============== =================

   The old logic at 10 ns also kept every bit right (typ), because the
   co-simulator samples comp at the clock edge itself. The stim bench at typ
   with the new logic gives the same trim, 30.898 us and 0.0493 % as before.

Kept bits read on a moving trim
   Seen: the first measure_cal read each kept bit at the strobe's fall, and
   on the old logic's run it found 2 wrong decisions where the trim had only
   begun to change at that instant. Fix: a decided bit never changes again, so
   the script reads every kept bit at the end of the run. The case
   cal_short_strobe, whose trim settles 20 ns after the strobe falls, gives 3
   wrong decisions with the old reading and none now.

Comparator inputs swapped, as a planted fault
   tests/faults/comparator_swapped_inputs.patch exchanges the gates of the
   comparator's input pair. Every decision is then inverted, the trim ends at
   0 and cal_decisions reads 6 at typ, slow and fast (``signoff run
   signoff/stimulator.toml --only faults``, schematic, run before the DAC
   array was drawn).

CI over its 30 minutes
   Seen: the CI run of commit 6985d8e took 38 minutes on 8 cores, with every
   row met. Cause: the channel benches ran on ngspice's default sparse
   solver, and the two cold stress runs of peak_stress_cold (516 s each with
   KLU) started last, after every other run had ended. Fix: the channel's
   configuration sets ngspice's KLU solver (stim at typ in 210 s instead of
   275 s, stress in 516 s instead of 754 s, with the same figures), and
   peak_stress_cold stands before the rows that only take short benches, so
   its runs start with the others. The CI run of commit 998d83c then took
   1662 s on the CI machine, and 13 minutes in a clean clone on the
   development machine (8 cores, spec group 681 s, one stim run at typ 80 s,
   where the runs above took 210 s). With the model, logic and flow benches
   and three planted faults, CI in a clean clone here took 12 min 50 s for
   commit 2a5d6e4 (spec group 579 s, faults 148 s) and 17 min 52 s for commit
   3df7d6c (spec group 760 s, faults 266 s, the same figures). The spec group
   is bound by CPU time: the 20 stim samples and the five stress runs (320 to
   420 s each) take most of it.

Stability and start-up
----------------------

The channel has no linear feedback amplifier and no self-biased circuit:
every bias comes from iref, and the only loop around the analog path is the
calibration's search. The candidates below are the circuits whose settling
or start-up could still go wrong. The runs are ``signoff sim
signoff/stimulator.toml BENCH --corner ...`` on the schematic with the drawn
blocks extracted, and each has a row of the project's own in
signoff/stimulator.toml.

.. list-table::
   :header-rows: 1

   * - circuit
     - what could go wrong
     - shown by
   * - bias block, from enable
     - the source mirror gate still moving when the calibration presets
       the node, four clocks after enable
     - settling bench, row bias_settle (at most 4 us)
   * - vcm follower (comparator)
     - ringing or slow settling when the preset ties the calibration node
       to vcm from a clamp
     - settling bench, row preset_error (at most 10 mV after 1 us)
   * - clamps on the calibration node
     - overshoot or ringing when 50 uA rails the node either way
     - settling bench, row clamp_overshoot (at most 100 mV)
   * - preamplifier with its cross-coupled half load
     - a load gain above one turns the preamplifier into a latch with
       hysteresis
     - preamp bench, row preamp_hysteresis (at most 1 mV)
   * - calibration search
     - a decision against the node's drift
     - cal bench, row cal_decisions
   * - common-gate bias and its replica (hv_cascode_n)
     - none: the replica is a diode stack fed from iref that sets the gate
       open loop, with no loop to be unstable
     - the inl bench at every code
   * - latches (level shifters, comparator latch)
     - a state at power-up that the input does not set
     - every latch is set or reset by its input while the supplies are up,
       and ls_ramp_tb, comparator_ramp_tb and the stress bench's ramps cover
       power-up and power-down

The CI run of commit 998d83c (2026-12-21, schematic with the drawn blocks
extracted) gives:

============================ ====== ====== ====== =========
row                          typ    slow   fast   limit
============================ ====== ====== ====== =========
bias_settle (us)             0.83   0.80   0.87   4
clamp_overshoot (mV)         9.4    9.5    9.7    100
preset_error (mV)            1.15   1.24   1.12   10
preamp_hysteresis (mV)       0      0      0      1
cal_decisions (wrong)        0      0      0      0
============================ ====== ====== ====== =========

The up and down sweeps of the preamplifier cross at the same input to
within the sweep's 0.1 mV step, because its cross-coupled half load is half
the width of its diode load, so the load's conductance never changes sign.

Logic testbenches and flow
--------------------------

The logic of rtl/ is checked in Icarus by two testbenches in benches/logic,
each around the real-number model of the channel (stim_model, whose u_ctrl is
the unchanged stim_ctrl). ``make logic`` runs both, and the sign-off runs
them through benches/logic/run_logic.tcl as the bench logic. tb_logic runs the
sequences below on one channel and powers a second one up with enable high.
tb_search calibrates 80 channels side by side, each with its own sink error,
and then runs each through one cathodic and one anodic phase. In both, every
register starts unknown, the resets are asserted 10 ns after time zero, and
every output of each stim_ctrl is sampled 1 ns after every clock edge from
then on. The runner adds up the failed checks as failures, and the output
bits that were ever unknown as unknown_outputs.

.. list-table::
   :header-rows: 1

   * - sequence
     - what must happen
   * - cal_rst_n released, enable low for 20 clocks
     - nothing of the calibration moves, the trim stays at 32
   * - enable released last, or cal_rst_n released last after power-up with
       enable high
     - cal_done 31 clocks after the later release, trim 45
   * - every calibration
     - six strobes of 1.5 clocks, each ending on a falling edge; dac_code 31
       while cal_on or preset is high, whatever the code pins say; half step
       on after the search; short open for 20 clocks after cal_done
   * - cathodic 100 clocks, gap 20, anodic 100, at code 31
     - stacks on at the second rising edge after the pin, 496 uA each way
       within 1 %, short closed 10 clocks after the second phase and open
       in the gap
   * - anodic 30 clocks, gap 35, cathodic 30, at code 4
     - short opens one clock before the drive, 64 uA within 1 %, short open
       in the gap and closed 10 clocks after the second phase
   * - enable low for 10 clocks after calibration
     - trim and cal_done kept, no new calibration
   * - lone cathodic phase, then a cycle
     - short closed 40 clocks after the lone phase, and the next phase
       starts a cycle of its own
   * - both phase pins high
     - neither stack on, no source or sink current
   * - cal_rst_n asserted in the middle of a phase
     - stacks open at once, trim back to 32, cal_done low, a full
       calibration after the release
   * - cal_rst_n asserted, or enable low, in the middle of a search
     - the search stops, is held while the input is low, and runs again in
       full
   * - 80 sink errors, from every trim code balanced exactly to 0.3 step on
       either side of a code and beyond each end of the range
     - trim at the nearest code (0 or 63 beyond the ends), sink within half
       a step of the source, cal_done 31 clocks after the release

The flow bench takes stim_ctrl (the four files of rtl/, without the
co-simulation wrapper) through the kit's OpenROAD flow for sky130hd by
flow/run_flow.tcl, with flow/config.mk and flow/stim_ctrl.sdc. It runs the
flow in the sign-off's run folder, or in build/flow for ``make flow``, with
the slow and fast Liberty of the kit (ss at -40 C and 1.60 V, ff at 100 C and
1.95 V, the slowest and fastest of the kit at those supplies) as the flow's
two corners. flow/timing.tcl then reads the routed database and the
parasitics that OpenRCX extracted from it, and prints the worst setup and
hold slack at each corner with the SDC's derate of 0.95 early and 1.05 late.
Both corners use the one extraction, made with the platform's nominal rules.
The constraints are those of the channel:

- clk at 1 MHz;
- cathodic, anodic and code launched on the falling edge, as every bench
  drives them;
- comp valid 200 ns after the rising edge that raises the strobe, and held
  until the falling edge that drops it;
- enable and cal_rst_n asynchronous, so only the release of their
  synchronisers is timed (bias_en, a copy of enable, is not timed);
- 200 ns for every output to reach the level shifters, into 20 fF.

On the design as committed (2026-12-21) the rows give:

=============================== ======= ======= ======= ==========
row                             slow    fast    worst   limit
=============================== ======= ======= ======= ==========
flow_setup (ns)                 296.658 298.971 296.658 at least 0
flow_hold (ns)                  0.159   0.130   0.130   at least 0
flow_route (violations)                         0       0
logic_bench (failed checks)                     0       0
logic_reset (unknown outputs)                   0       0
=============================== ======= ======= ======= ==========

These come from ``signoff sim signoff/stimulator.toml logic flow``, the
logic rows from the RTL around the model and the flow rows from the routed
logic with its extracted wires. The worst setup path runs from the strobe's
falling-edge register to its pin, half a period less the 200 ns output
budget, and the worst hold check is the removal of the synchronised reset at
a register's clear. The routed block has 238 cells besides its 99 taps and
the fill (52 registers, 141 combinational cells, 32 repair buffers, 8 clock
tree cells and 5 inverters) in 2853 um2 at 39 % utilization. The flow bench
takes about 2.5 minutes and 3 minutes of CPU time on two cores, and the logic
bench about 3 seconds.

Bias enable unknown after power-up with enable high
   Seen: the reset test gave unknown_outputs = 1 (bias_en) on the channel
   powered up with enable high and cal_rst_n low (tb_logic). Cause: bias_en
   came from the enable synchroniser, whose registers only enable low
   clears, so with enable high they stay unknown until the second clock
   edge. Fix: bias_en is the enable pin itself, and the logic keeps using the
   synchronised enable. The bias therefore starts two clocks earlier at
   every enable. The stim bench at typ, on the schematic with the drawn
   blocks extracted, gives the same figures before and after the change:
   trim 33, charge_mismatch 0.0029 and 0.0028 %, residual 0.211 and
   0.217 mV, cal_time 30.898 us, overhead 253.52 uA, fullscale 494.97 uA
   (``signoff sim signoff/stimulator.toml stim --corner typ --samples 0``).
   The other benches were not compared before and after the change.

Search decisions a quarter step high in the model
   Seen: each of the seven search cases whose sink error lies 0.3 step
   above a trim code ends one step high, and leaves 0.166 to 0.190 % between
   sink and source, where half a step is 0.125 % (tb_search). The cases 0.3
   step below a code, and every code balanced exactly, end at the nearest
   code. Cause: the model's WE-end gate dividers of the stacks (16 MOhm from
   WE to vret) feed about 0.3 uA into the calibration node while it sits near
   vcm. That is a quarter of the 1.24 uA trim step at code 31, so every
   decision is taken as if the sink were a quarter step weaker. With the
   dividers raised to 1e9 MOhm in a scratch copy of the model, all 80 cases
   end at the nearest code. No fix was made: the logic decides as the
   comparator tells it, and 0.19 % is far inside the charge_mismatch limit.
   The seven cases stay in tb_search and print as listed misses, which fail
   nothing, and signoff/pending lists them. Whether the transistor channel
   shows the same offset was not measured.

Short timed from the first phase, as a planted fault
   tests/faults/short_after_first_phase.patch times the gap after a first
   phase with the short's delay instead of the lone-phase limit, so the
   short closes 10 clocks after the first phase, in the gap.
   The logic bench then finds the short closed in the gaps of tb_logic and
   after 10 clocks of a lone phase, with failures = 3. ``signoff run
   signoff/stimulator.toml --only faults`` showed logic_bench failing with 3
   in the patched copy, but the check itself gave no verdict, because its
   run of every row on the clean copy, on one core, was still running after
   its 60 minutes. The same run with only the logic bench and this fault in
   the configuration, in a scratch copy of the project, reports the fault
   caught by spec:logic_bench in 12 s.

Real-number model
-----------------

The model is the channel in real numbers around the logic of rtl/, which it
instantiates unchanged. model/channel_model.sv holds the analog channel and
model/stim_model.sv the chip, with the instances u_ctrl (stim_ctrl) and
u_channel (channel_model). It steps every 10 ns in Icarus. Each relation is
one line of channel_model:

.. list-table::
   :header-rows: 1

   * - relation
     - in the model
   * - DAC current
     - unit_ua for each unit of the set bits, each unit with its own error
       (zero unless a testbench draws it)
   * - source
     - source_gain times the DAC current while the source stack is on
   * - sink
     - source_gain (1 + sink_error) S(trim, half) / S(32, 1) times the DAC
       current while the sink stack is on, where S is base_weight plus the
       weights of the set trim bits and of the half step
   * - calibration node
     - with the electrode off, the net current on node_pf, pulled to vret
       through the 16 MOhm of the stacks' dividers. The preset ties it to
       vcm_v, and while cal is high it is clamped between 1.0 and 2.0 V.
   * - comparator
     - decides x - vcm_v > comp_offset_mv as the strobe rises, and holds the
       decision on comp while the strobe is high
   * - electrode
     - 10 MOhm in parallel with 100 nF at each electrode and 5 kOhm of
       tissue, on WE while electrode_on is high. The closed short is 1 kOhm
       to vret.

The current sources have no compliance limit and no output resistance, the
phase edges carry no switching charge, and the divider capacitors and the
comparator's noise are left out. The short's 1 kOhm is a round value, not a
measured one. It sets only how fast the electrode discharges after a cycle.

The model bench (``model``, scripts/model_bench.tcl) takes the parameters at
each corner from the blocks, through the corner's models and the extracted
DAC array and sink mirror. Operating points of the current path at code 31
(benches/model/blocks.spice) give the DAC unit, the source gain and the
sink's gain and trim weights, with psrc held 3 V below vh and x at 1.5 V.
A transient of the channel core in the calibration's configuration
(benches/model/node.spice) gives the node capacitance from two integrations,
and vcm from the preset. Its bench current into WE cancels the net current
that the operating points leave at the deck's trim, plus 1 uA in the first
integration and minus 1 uA in the second.
The model then calibrates and runs a code-31 cycle in Icarus, and one
transistor cycle at the model's trim (benches/model/cycle.spice) gives the
charges that the row model_charge compares. The row model_mismatch holds the
model's own charge mismatch after its calibration to 1 %.

The figures below are from ``signoff sim signoff/stimulator.toml model
--corner ... --samples 0`` (2026-12-21, schematic with the drawn blocks
extracted). The transistors' trims are from the cal bench of the same day
(``signoff sim signoff/stimulator.toml cal --corner ... --samples 0``).

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - DAC unit (uA)
     - 3.9895
     - 3.9882
     - 3.9901
   * - source gain
     - 4.0001
     - 4.0000
     - 4.0004
   * - sink against source at trim 32, half step on (%)
     - -0.150
     - -0.164
     - -0.134
   * - t0 and half step weights (% of the mid-code output)
     - 0.211, 0.102
     - 0.208, 0.100
     - 0.213, 0.103
   * - calibration node (pF)
     - 4.55
     - 4.95
     - 4.23
   * - vcm (V)
     - 1.565
     - 1.655
     - 1.477
   * - trim after the model's calibration, and the cal bench's
     - 33, 33
     - 33, 33
     - 33, 33
   * - model charge mismatch after calibration, model_mismatch (%)
     - 0.045
     - 0.029
     - 0.063
   * - model cathodic and anodic charge (nC)
     - 49.481, 49.458
     - 49.457, 49.442
     - 49.501, 49.470
   * - transistor cathodic and anodic charge at that trim (nC)
     - 49.497, 49.496
     - 49.472, 49.482
     - 49.521, 49.504
   * - model against transistors, charge_error_pct (%)
     - 0.076
     - 0.080
     - 0.068
   * - CPU time of the bench (s)
     - 33
     - 38
     - 33

The CPU time is the user and system time of the whole ``signoff sim``
command, with two such runs at a time on the machine. The model's phases come
out 0.03 to 0.08 % below the transistors'. Where that difference comes from
was not analysed.

``make model-records`` runs the model over 1000 mismatch draws and over the
whole trim range on the parameters of the typ run, and writes the Model
records document and its plot.

Block operating points read before any analysis
   Seen: ``Error: RHS "v(vr1)" invalid`` in a folder run of the model
   bench's operating point deck, whose first setting read v(vr1) before any
   analysis had run, so its trim switches were not set. The figures were
   right only because the deck's DC values were that setting. ngspice -b
   still exits with 0 after errors in its control section. Fix: an operating
   point first, and the bench fails on any error line in an ngspice log.

Node capacitance moved 2.6 % with the integration time
   Seen: 4.454 pF with the integrations at 9 and 12 us, 4.569 pF at 12 and
   15 us (typ). Cause: the node's own current was still settling. A folder
   run of the node deck with no bench current and a preset every 4 us gave
   0.537 uA of net current in the first integration at 9 us and 0.488 uA
   from 13 us on, and 0.05 uA against the 2 uA between the two integrations
   is 2.5 %. Fix: the integrations start at 12 and 15 us.

Node deck failed when the trim could not balance the sink
   Seen: ``too few points to fit after the preset opens`` from the node
   deck under the planted fault below. Cause: the deck ran at the trim that
   balances the operating points best, trim 0, where 15.7 uA of net current
   moves the node by the fit's 80 mV within about 25 ns. Fix: the bench current
   cancels the net current that the operating points leave at that trim,
   plus or minus 1 uA, so the node drifts slowly whatever the sink's error.

Cycle deck stopped during the supply ramp
   Seen: ``Timestep too small`` at 4.6 us, in the ramp, in the cycle deck
   at fast under the planted fault below (trim 0), with the bias enabled
   through the ramp. The same deck finished at typ and slow, and at fast on
   the design without the fault. The cause was not found. Fix in the bench:
   the bias is enabled once the supply is up, as the logic does, and the
   trim takes its code at 8 us from mid-code, where the logic's reset leaves
   it. The deck then finishes at fast with and without the fault.

Source mirror copy with a finger too many, as a planted fault
   tests/faults/pmirror_copy_finger.patch gives the second device of the
   source mirror's 1x copy five fingers of 25 um instead of four. The copy
   into the sink master is then 1.125x, the sink runs 12.3 % above the
   source at mid-code, beyond the 8 % that the trim can take away, and the
   model's calibration ends at trim 0 with 3.219 %, 3.206 % and 3.232 % of
   charge mismatch at typ, slow and fast, so model_mismatch fails. The model
   still follows the transistors (model_charge 0.076 %, 0.080 % and 0.068 %).
   These figures are from the faulted half of ``signoff run
   signoff/stimulator.toml --only faults`` (2026-12-21, on two cores). Its
   clean half, which runs every row of the configuration, did not finish
   within the check's 60 minutes on two cores, so that run gave no verdict.
   A whole ``signoff run signoff/stimulator.toml`` of a merged copy of the
   project on all eight cores (2026-12-21) reported the fault caught by
   model_mismatch, with 3.2064 to 3.2323 % over the three corners.

Sink mirror layout
------------------

The sink mirror is drawn by layout/sink_mirror.tcl, which ``make layout``
runs in Magic to write build/layout/sink_mirror.gds. The script generates four
devices with the kit's g5v0d10v5 NMOS generator (the 9/4.5 unit, the 9/1.5
cascode, the 1.5/0.5 trim switch and the 1.5/2.5 pull-down), places copies of
them, and draws every wire itself in m1, m2 and m3. It stops with a non-zero
status on any error, and also when a generated device's outline differs from
the one that its wiring assumes.

The 159 units fill an array of 11 rows of 15 places inside a ring of dummies,
whose terminals are all tied to vss. The six spare places at row ends are
dummies too, 62 in all. The one-unit branch t2 sits at the centre, with an odd
unit of the master and of the base on either side. Every other unit has its
twin at the point opposite the centre, and the pairs are dealt from the centre
outwards to the branch furthest behind its count, so the centroid of every
branch but the stacks lies at the centre (the master's 0.04 of a pitch from
it). The stacks fill the rows above and below the centre, each opposite a
stack of the same length. Each row carries an m2 track for vss and for every
tail, its gates are joined on their top pads, and m3 buses at the left gather
both. Two rows of cascodes lie above the array, then a channel that brings
each trim cascode gate from its switch pair, then the row of switches, whose
gate stubs carry the port labels. Every body is at vss, so the block needs no
well and no deep n-well. A tap ring surrounds it, and tap strips run between
the array's columns every three columns and between the cascode rows.

Magic writes each generated finger as a device of its own, so the extracted
netlist keeps all 307 devices apart (no parallel fingers merged into one
device with m), and each unit draws its own mismatch as in the schematic. Over
20 samples at typ the spread of the t5 step is 0.033 % on the extracted
netlist and 0.027 % on the schematic, and that of t4 0.023 % and 0.018 %,
which agree within what 20 samples can resolve (``signoff sim
signoff/sink_mirror.toml trim --corner typ --samples 20``, with and without
``--schematic``). The extracted netlist keeps the schematic's net names, so
the stress probes still find the block's inner nets: the stress bench ran on
it without an error and gave 5.4488 V at typ (13.4 V).

.. list-table::
   :header-rows: 1

   * - Result
     - Value
     - Run
   * - size
     - 132.2 x 168.9 um, area figure 22,435 um2
     - ``make layout``, ``signoff run signoff/sink_mirror.toml``
   * - DRC (kit's KLayout deck and Magic's full rules)
     - no error
     - ``signoff run signoff/sink_mirror.toml``
   * - LVS
     - 245 devices and 20 ports match
     - the same
   * - extraction (capacitance only)
     - 2,652 fF of wiring, 743 fF of it on nm and 149 fF on x
     - the same
   * - gain at mid-code with the half step on, extracted
     - 3.9937 to 3.9947 over the three corners
     - the same (benches/sink_mirror/trim.spice)
   * - largest trim step error over 20 samples at typ, extracted
     - 0.071 % of the output, against 0.125 %
     - the same
   * - planted fault: the t0 cascode drawn on the half step's tail
     - caught by LVS
     - the same

First run stopped inside the device generator
   Seen: ``can't use non-numeric string as operand of "*"`` from the
   generator. Cause: the script defined its own procedure named snap, which
   hid Magic's snap command that the generator calls. Fix: the procedure is
   named on_grid.

Vias short of their metal overlap
   Seen: 2,484 via.5a and 44 met2.5 errors in Magic's check in the script.
   Cause: a 0.3 um via1 landing on a 0.23 um contact strip, and gate vias whose
   m2 ended at the via, left no metal beyond the via in either direction.
   Fix: each via's metals reach 0.06 um further along their own wire.

Diffusion more than 15 um from a tap
   Seen: 522 LU.2 errors from Magic's full rules on the written GDS, with the
   tap ring alone. Fix: tap strips between the array's columns and between the
   cascode rows, and the column pitch widened from 6.2 to 6.4 um so that a
   strip keeps 0.38 um from the diffusion on both sides. The widened gaps also
   keep the thick-oxide marker of neighbouring units 0.75 um apart.

Tap contacts at the strip ends
   Seen: 96 li.5 and 24 licon.7 errors in Magic's check in the script. Cause:
   the contacts ran to 0.04 um from the ends of the tap strips, with local
   interconnect no wider than the contacts. Fix: local interconnect over the
   whole tap, and the contacts 0.2 um short of each end.

LVS refused the schematic
   Seen: ``the schematic holds ideal elements, which can't be drawn`` for the
   wire loads cw_nm, cw_x, cw_vbcn, cw_tailm and cw_tailb. Fix: the estimated
   wire loads were removed, since the extracted netlist carries the drawn
   ones. Then ``the port enb has no label``: the switch list gave the hold
   switch's gate stub a wrong name. Fix: the stub is labelled enb.

DAC array layout
----------------

layout/dac_array.tcl draws the whole dac_array subcircuit from the kit's
Magic device generators, and ``make layout`` runs it to write
build/layout/dac_array.gds. Each of the 31 units (4/3) shares a slot with its
cascode (4/1.2), which stands above it with its source column over the unit's
drain column and one metal 1 strap between them. The slots form a 4 by 8 core
in common centroid inside a ring of dummy slots, 10 by 6 slots in all, and every
terminal of the 29 dummy slots is tied to vss. The core is laid out as below,
bottom row first, D being the inner dummy. Every bit but bit 0 is
point-symmetric about the centre, and bit 0 sits next to it.

====== = = = = = = = =
row    core columns
------ ---------------
1      3 4 3 4 3 4 3 4
2      4 2 4 D 1 4 2 4
3      4 2 4 1 0 4 2 4
4      4 3 4 3 4 3 4 3
====== = = = = = = = =

A p-tap guard ring surrounds the array, and a tap strip between every two
rows keeps each device within 15 um of a tap. Along each row, metal 2
carries vbn under the units, the vss track across the units, one track for
each bit present across the cascodes, and vbc over the cascodes. A metal 3
line for each bit collects its tracks and runs down to that bit's steering
pair. Below the array stand the steering pairs and the bit drivers, one
column for each bit, inside their own p-tap ring, with the drivers' pfets in
one n-well tied to vdd. Every port is labelled on metal 2 or 3, and the inner
nets carry the schematic's names (tail1 to tail31, bit, dn and dp), which
the stress probes use. The block measures 67.4 by 113.4 um (7652 um2 as
signoff measures it). The extracted netlist holds every unit and cascode as
its own device, so each draws its own mismatch, and the dummies with all
their terminals on vss. Its wiring adds 359 fF in all, of which sum carries
12 fF and the bit nets 18, 31, 33, 37 and 66 fF (bit 0 to bit 4), where the
schematic had estimated 30 fF and 5, 5, 20, 40 and 80 fF. The largest
coupling between two bit nets is 6.5 fF, from bit 0 to bit 1.

The runs below are on the extracted layout. signoff/dac_array.toml judges
the block alone with its units bench (benches/dac_array/inl.spice), the sum
current at every code with the sum node held at 1.2 V and the bias block as
a bench source.

.. list-table::
   :header-rows: 1

   * - check or figure
     - result
     - run
   * - DRC (KLayout and Magic's full rules), LVS, pex
     - pass
     - ``signoff run signoff/dac_array.toml``
   * - unit_inl (at most 0.25 LSB), 20 samples at typ
     - 0.016 to 0.088 LSB
     - the same run
   * - unit INL at nominal matching, typ, slow and fast
     - 0.00006, 0.00015 and 0.00001 LSB
     - ``signoff sim signoff/dac_array.toml units --samples 0``
   * - unit current, typ, slow and fast
     - 3.9895, 3.9883 and 3.9904 uA
     - the same runs
   * - channel inl, typ
     - 0.0032 LSB nominal, 0.025 to 0.104 LSB over 20 samples
     - ``signoff sim signoff/stimulator.toml inl``, extracted DAC array
   * - channel compliance, slow
     - 0.0021 %
     - ``signoff sim signoff/stimulator.toml compliance``, extracted DAC
       array
   * - channel peak stress at 13.4 V, typ, slow and fast
     - 5.4962, 5.6196 (the short's ms3, still open) and 5.4330 V
     - ``signoff sim signoff/stimulator.toml stress``, extracted DAC array
   * - largest voltage on a 1.8 V device, typ, slow and fast
     - 1.8718, 1.7199 and 2.0621 V, all on the DAC's bit buffers
     - the same runs

Contacts painted over the generated ones
   Seen: Magic's DRC reported that a layer "can't abut or partially overlap
   between subcells" wherever the script put an mcon of its own on a
   generated contact column. Fix: the script connects only to the metal 1
   that the generator already draws over every contact.

HVI of the ring disagreed with the devices'
   Seen: twelve CIF warnings while writing the GDS, where the thick-oxide
   layer of the guard ring came within its merging distance of the dummy
   slots' own. Fix: the ring is drawn 1.6 um out from the slots.

Devices farther than 15 um from a tap
   Seen: 80 LU.2 errors in Magic's full rules, in the middle rows. Fix: tap
   strips between the rows, which cost 1.6 um of row pitch.

sum shorted to vdd
   Seen: the first ``signoff extract`` reported the ports sum and vdd
   shorted. Cause: the vdd strap up the side of the drivers touched the end
   of the sum line. Fix: the strap moved 0.5 um out.

Gaps in the thick-oxide layer
   Seen: KLayout's hvi.2a (spacing 0.7 um) failed 108 times between units
   and their cascodes. Cause: Magic derives HVI in each generated cell, so
   siblings 0.5 um apart kept separate shapes. The script now writes a flat copy of the
   block, after which 270 failures remained, each a cascode's corner 0.23 um
   of HVI away from the next column's unit, which the merging of a flat copy
   does not close diagonally. Fix: the slot pitch grew from 5.67 to 6.17 um.

Corner crossings
----------------

Before the corners were closed, each block's shortest testbench was run once
at the crossings of the specification's ranges, outside CI, by ``make -j3
crossings`` (``signoff sim benches/blocks.toml BENCH --corner ...`` for each
pair, with the drawn blocks extracted). Slow and cold is the slow corner (ss,
12.2 V, 0 C, high resistors and capacitors). Fast and hot at low supply is
fast_low_supply (ff, 12.2 V, 85 C, low). The passives against the
transistors are fast_rc_high (ff, 13.4 V, 85 C, high) and slow_rc_low (ss,
12.2 V, 0 C, low). The runs were made on 2026-12-21 on the design as
committed, and every block works at every crossing.

.. list-table::
   :header-rows: 1

   * - block (testbench)
     - figure
     - slow
     - fast_low_supply
     - fast_rc_high
     - slow_rc_low
   * - bias (bias_enable_tb)
     - source and sink current within 0.1 % after enable (us)
     - 1.37, 1.55
     - 1.49, 1.65
     - 1.48, 1.64
     - 1.37, 1.55
   * - dac_array (dac_array_inl_tb)
     - INL at nominal matching (LSB)
     - 0.0002
     - 0.0001
     - 0.00001
     - 0.0002
   * - hv_cascode_n (hv_cascode_n_stress_tb)
     - largest voltage across a device (V)
     - 4.75
     - 4.62
     - 5.02
     - 4.75
   * - pmirror and hv_cascode_p (pmirror_compliance_tb)
     - source headroom at 99 % (V), sink output change from 1 V to 3 V (%)
     - 0.99, 0.034
     - 0.91, 0.028
     - 0.91, 0.027
     - 0.99, 0.034
   * - sink_mirror (sink_mirror trim bench, extracted)
     - gain at mid-code, largest trim step error (% of output)
     - 3.9937, 0.054
     - 3.9947, 0.048
     - 3.9947, 0.048
     - 3.9937, 0.054
   * - stack_source, stack_sink (stack_cycle_tb)
     - largest voltage across a device (V)
     - 4.53
     - 4.36
     - 4.75
     - 4.53
   * - stack_short (stack_short_close_tb)
     - largest voltage across a device (V)
     - 4.73
     - 4.73
     - 5.13
     - 4.76
   * - ls_low, ls_mid, ls_top (their testbenches)
     - slowest output rise (ns), largest voltage across a device (V)
     - 68.4, 4.78
     - 40.4, 4.61
     - 34.1, 5.00
     - 68.4, 4.78
   * - comparator (comparator_tb)
     - decisions that match the input, of 6
     - 6
     - 6
     - 6
     - 6

The p-well junctions stay within 0.074 V of zero bias where they come
nearest to it (stack_short_close_tb, fast_low_supply), and the hv_cascode_n
testbench puts 2.06 V on a 1.8 V DAC buffer at fast_rc_high, as the stress
bench does at the fast corner. The channel's stress bench was also run at
13.4 V and 0 C on the typical and fast processes (5.33 and 5.34 V), and that
case is kept as the row peak_stress_cold.

bias_enable_tb rang step to step at fast
   Seen: the sink current into the testbench's 2 V source alternated between
   491.5 and 496.9 uA at every time step, so the 0.1 % settling time read
   40 us, the end of the run (``make block BENCH=bias_enable_tb
   CORNER=fast_rc_high``). Cause: trapezoidal integration ringing on the
   stiff node between the sink stack and the ideal source. Fix: the testbench
   integrates with gear, and the sink current then settles to 0.1 % 1.64 us
   after enable.

pmirror_compliance_tb takes 15 to 25 minutes under the sign-off's settings
   Seen: its DC sweep of the sink output needs gmin stepping at almost every
   point when run through signoff sim, which sets ngbehavior=hsa, and finishes
   in 19 s by ngspice alone, without that setting, on a copy of the same run
   deck (typ).
   No fix: the testbench is outside CI.
