* runner smoke test
vh vh 0 {vdd}
x1 vh g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vg g 0 1.5
.control
set num_threads=1
op
print i(vh)
.endc
.end
