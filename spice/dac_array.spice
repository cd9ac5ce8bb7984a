* Current-steering DAC
.subckt dac_array sum d0 d1 d2 d3 d4 vbn vbc vdd vss

* Bit drivers
* The inverter drives the dump side and the buffer, sized with its switch, the
* sum side. The inverter is the smallest device and dn and dp carry hold
* capacitors, so that 1 ns input edges couple neither node past a rail.
xinvp0 dn0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn0 dn0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufp0 dp0 dn0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufn0 dp0 dn0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp1 dn1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn1 dn1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufp1 dp1 dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufn1 dp1 dn1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp2 dn2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn2 dn2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufp2 dp2 dn2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn2 dp2 dn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp3 dn3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn3 dn3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufp3 dp3 dn3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbufn3 dp3 dn3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvp4 dn4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn4 dn4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufp4 dp4 dn4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbufn4 dp4 dn4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hold capacitors of the driver outputs, top plates on vss
xcdn0 vss dn0 sky130_fd_pr__cap_mim_m3_1 w=2 l=9.3
xcdp0 vss dp0 sky130_fd_pr__cap_mim_m3_1 w=2 l=9.3
xcdn1 vss dn1 sky130_fd_pr__cap_mim_m3_1 w=2 l=9.3
xcdp1 vss dp1 sky130_fd_pr__cap_mim_m3_1 w=2 l=9.3
xcdn2 vss dn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=4.5
xcdp2 vss dp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=4.5
xcdn3 vss dn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=4.5

* Steering pairs, 1 um of switch per unit
xsum0 sum dp0 bit0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump0 vdd dn0 bit0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsum1 sum dp1 bit1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdump1 vdd dn1 bit1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsum2 sum dp2 bit2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdump2 vdd dn2 bit2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsum3 sum dp3 bit3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdump3 vdd dn3 bit3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsum4 sum dp4 bit4 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdump4 vdd dn4 bit4 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Unit sinks and cascodes
* Units are 4/3 (about 1.2 % sigma) and each is its own instance, so each draws
* its own mismatch. The reference unit in the bias block has the same geometry.

* Bit 0, 1 unit
xunit1 tail1 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc1 bit0 vbc tail1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bit 1, 2 units
xunit2 tail2 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc2 bit1 vbc tail2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit3 tail3 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc3 bit1 vbc tail3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bit 2, 4 units
xunit4 tail4 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc4 bit2 vbc tail4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit5 tail5 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc5 bit2 vbc tail5 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit6 tail6 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc6 bit2 vbc tail6 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit7 tail7 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc7 bit2 vbc tail7 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bit 3, 8 units
xunit8 tail8 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc8 bit3 vbc tail8 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit9 tail9 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc9 bit3 vbc tail9 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit10 tail10 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc10 bit3 vbc tail10 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit11 tail11 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc11 bit3 vbc tail11 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit12 tail12 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc12 bit3 vbc tail12 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit13 tail13 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc13 bit3 vbc tail13 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit14 tail14 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc14 bit3 vbc tail14 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit15 tail15 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc15 bit3 vbc tail15 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bit 4, 16 units
xunit16 tail16 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc16 bit4 vbc tail16 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit17 tail17 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc17 bit4 vbc tail17 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit18 tail18 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc18 bit4 vbc tail18 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit19 tail19 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc19 bit4 vbc tail19 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit20 tail20 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc20 bit4 vbc tail20 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit21 tail21 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc21 bit4 vbc tail21 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit22 tail22 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc22 bit4 vbc tail22 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit23 tail23 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc23 bit4 vbc tail23 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit24 tail24 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc24 bit4 vbc tail24 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit25 tail25 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc25 bit4 vbc tail25 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit26 tail26 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc26 bit4 vbc tail26 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit27 tail27 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc27 bit4 vbc tail27 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit28 tail28 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc28 bit4 vbc tail28 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit29 tail29 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc29 bit4 vbc tail29 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit30 tail30 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc30 bit4 vbc tail30 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit31 tail31 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc31 bit4 vbc tail31 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dac_array
