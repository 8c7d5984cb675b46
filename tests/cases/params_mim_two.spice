* params_mim_two: a typed capacitor core for tests/test_params.py (not a design): one MIM
* instance for C1 (a1 to b1), one for C2 written b2 to a2, a summing-node unit and a
* dummy that must be left out, a switch, and a wiring capacitor
.subckt capcore vdda vssa xp xn
X1 a1 b1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 b2 a2 sky130_fd_pr__cap_mim_m3_2
+ l=10 w=10
X3 xp on sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 vssa vssa sky130_fd_pr__cap_mim_m3_2 l=10 w=10
X5 a1 dm1 xp vssa sky130_fd_pr__nfet_01v8_lvt ad=1.8 pd=12.6 as=0.9 ps=6.3 w=6 l=0.15
Cw1 a1 b1 1e-13
.ends
.subckt other a1 b1
X9 a1 b1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends
