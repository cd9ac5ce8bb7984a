# Test cases

Inputs written for the project's own tests. The data tables have no room for a
comment, so this list says which of them are generated and by what.

| files | made by | what they are |
|---|---|---|
| stim_*.dat | make_stim_cases.tcl (generated) | synthetic stim bench waveforms with known charge, onset peaks, residual and calibration time |
| cal_*.dat | make_cal_cases.tcl (generated) | synthetic calibration waveforms with known decisions and node drifts |
| inl_*.dat, trim_*.dat | make_inl_cases.tcl (generated) | synthetic INL tables with known INL, mismatch and trim steps |
| compliance_*.dat | make_compliance_cases.tcl (generated) | synthetic compliance waveforms with known end currents |
| model_*.dat, model_*.log | make_model_cases.tcl (generated) | synthetic block operating points, calibration node waveforms, transistor cycles, model outputs and model records with known gains, capacitance, charges, trims and ranges |
| stress_tiny.spice, stress_tiny_tb.spice, stress_deck_tb.spice | written by hand | a two-level circuit and its benches for the stress probe tests |

Run a generator with `tclsh tests/cases/make_stim_cases.tcl` (and so on) to
write its files again.
