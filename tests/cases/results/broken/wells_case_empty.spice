* Wells case broken: the subcircuit holds no device

.subckt wells_case pw nw vss
.ends wells_case
