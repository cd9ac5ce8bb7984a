# Test cases

Inputs written for the project's own tests. The data tables have no room for a
comment, so this list says which of them are generated and by what.

| files | made by | what they are |
|---|---|---|
| stim_*.dat | make_stim_cases.tcl (generated) | synthetic stim bench waveforms with known charge, onset peaks, residual and calibration time |
| cal_*.dat | make_cal_cases.tcl (generated) | synthetic calibration waveforms with known decisions and node drifts |
| inl_*.dat, trim_*.dat | make_inl_cases.tcl (generated) | synthetic INL tables with known INL, mismatch and trim steps |
| compliance_*.dat | make_compliance_cases.tcl (generated) | synthetic compliance waveforms with known end currents |
| stress_tiny.spice, stress_tiny_tb.spice, stress_deck_tb.spice | written by hand | a two-level circuit and its benches for the stress probe tests |
| flow_timing*.txt, flow_route_*.log, flow_route_*.rpt | written by hand | slack lines of flow/timing.tcl, and routing logs and DRC reports in the form OpenROAD writes them |
| logic_*_tb.sv | written by hand | testbenches that pass, fail, print a wrong or no summary, break, hang or stop, for the tests of benches/logic/run_logic.tcl |
| fake_flow/Makefile | written by hand | a stand-in for the OpenROAD flow that writes those reports, for the tests of flow/run_flow.tcl |

Run a generator with `tclsh tests/cases/make_stim_cases.tcl` (and so on) to
write its files again.
