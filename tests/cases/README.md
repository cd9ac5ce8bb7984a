# Test cases

Inputs written for the project's own tests. The data tables have no room for a
comment, so this list says which of them are generated and by what.

| files | made by | what they are |
|---|---|---|
| stim_*.dat | make_stim_cases.tcl (generated) | synthetic stim bench waveforms with known charge, onset peaks, residual and calibration time, and a mismatch sample's shorter record |
| cal_*.dat | make_cal_cases.tcl (generated) | synthetic calibration waveforms with known decisions and node drifts |
| inl_*.dat, trim_*.dat | make_inl_cases.tcl (generated) | synthetic INL tables with known INL, mismatch and trim steps |
| compliance_*.dat | make_compliance_cases.tcl (generated) | synthetic compliance waveforms with known end currents, in both phase orders |
| model_*.dat, model_*.log | make_model_cases.tcl (generated) | synthetic block operating points, calibration node waveforms, transistor cycles, model outputs and model records with known gains, capacitance, charges, trims and ranges |
| stress_tiny.spice, stress_tiny_tb.spice, stress_deck_tb.spice | written by hand | a two-level circuit and its benches for the stress probe tests |
| stress_passives.spice, stress_passives_tb.spice | written by hand | a MIM capacitor, a poly resistor and both well junctions, with a bench whose levels make each the worst in turn |
| stress_extracted.spice, stress_extracted_tb.spice | written by hand | a flat divider leg in the form Magic extracts it, two resistor snakes in series with a joint on an unnamed net that lags its ends, with a bench that makes each snake the worst in turn |
| results/run/ | copied from the CI run of commit 998d83c (2026-12-21), rows cut | the sign-off tables of nine channel rows and of the sink mirror, and the figure lines of three stress logs, rewritten by hand into the stress probes' present figure names (well_forward_v for the old least reverse bias); the two report.json files are written by hand with the verdict and area of that run |
| results/project/ | written by hand | a few rows of the real configurations, three schematic cells of known device area (11, 100 and 35 um2, 4 um2, and 81 um2 of gate), and a cell of well junctions alone |
| results/order/ | written by hand | tables whose worst value lies first at one corner and last at another, for upper, lower and two-sided limits |
| results/broken/ | written by hand from the files above | one damaged input each: garbled, missing or disagreeing rows, a bad report, a stress log without a figure, a datasheet without its marker, a schematic cell with no device |
| results/datasheet.md | written by hand | a datasheet with the three pairs of markers |
| flow_timing*.txt, flow_route_*.log, flow_route_*.rpt | written by hand | slack lines of flow/timing.tcl, and routing logs and DRC reports in the form OpenROAD writes them |
| logic_*_tb.sv | written by hand | testbenches that pass, fail, print a wrong or no summary, break, hang or stop, for the tests of benches/logic/run_logic.tcl |
| fake_flow/Makefile | written by hand | a stand-in for the OpenROAD flow that writes those reports, for the tests of flow/run_flow.tcl |

Run a generator with `tclsh tests/cases/make_stim_cases.tcl` (and so on) to
write its files again.
