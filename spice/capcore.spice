* capcore: the switched-capacitor core of the mismatch-shaping SAR ADC.
* C1 and C2: the two floating DAC caps (1 pF each, plates a/b), charged to refp-refn in
* SMP (REF), reset to vcm (RST), shared (SHARE) and dumped across the summing nodes xp/xn
* (DUMP), directly or crossed. Ci+ (xn to outp side) and Ci- (xp to outn side), 4 pF each,
* sample vinp/vinn on their outer plates during SMP with the summing plates at vcm, then
* close around the OTA (fb), so the integrator output starts at vin (FLIP).
* Each DUMP moves the differential output by 2*C*V(k)/Ci = 0.5*V(k): step 1 is FS/2.
* Polarity: dp* (decision p = +1) connects plate a to xn and b to xp, which lowers
* outp - outn by 0.5*V(k); dm* (p = -1) connects a to xp, b to xn and raises it.
* Controls (0/vdd, each with its complement for the transmission gates): smp_in, smp_cm,
* ref, fb, rst1, rst2, share, dp1, dm1, dp2, dm2.
* Bench: benches/switches.sp (Ron and leakage of each switch type); the whole converter
* in benches/convert.sp.
* The switch types of the core (benches/switches.sp measures each).
* capcore_tg: transmission gate of low-Vt devices, for nodes near mid-rail (a standard-Vt
* pair measured 106 kohm at 0.9 V at ss_cold). nfet_01v8_lvt 6/0.15 with pfet_01v8_lvt
* 12/0.35 (its shortest L): 360 ohm at vcm at tt, 1.35 kohm worst at ss_cold. Off,
* the gates sit at the far rails, at least 0.4 V beyond the node, so leakage stays small.
.subckt capcore_tg a b s s_b vdda vssa
XN a s b vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP a s_b b vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends capcore_tg
* capcore_refp: refp (1.4 V) to a plate, low-Vt PMOS alone (Vgs = -1.4 V when on).
* 8/0.35: about 300 ohm; off, its gate is 0.4 V above refp, so the held plate leaks little.
.subckt capcore_refp plate refp s_b vdda
XP plate s_b refp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends capcore_refp
* capcore_refn: refn (0.4 V) to a plate, low-Vt NMOS alone. 4/0.3: L >= 0.3 um where a held
* plate faces a reference (leakage budget 4 nA a plate at ff_hot); off, its gate is 0.4 V
* below refn.
.subckt capcore_refn plate refn s vssa
XN plate s refn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends capcore_refn
*
.subckt capcore vdda vssa vinp vinn refp refn vcm xp xn outp outn
+ smp_in smp_in_b smp_cm smp_cm_b ref ref_b fb fb_b rst1 rst1_b rst2 rst2_b
+ share share_b dp1 dp1_b dm1 dm1_b dp2 dp2_b dm2 dm2_b
*
* --- Capacitors: cap_mim_m3_1 units of 11.2 x 11.2 um = 250 fF (2 fF/um2). Top plate first.
* C1 = 4 units between a1 and b1, two of them reversed, so that each plate carries the
* same bottom-plate load and the plates stay balanced for sharing and dumping.
XC1u0 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XC1u1 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XC1u2 b1 a1 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XC1u3 b1 a1 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
* C2: the same, between a2 and b2
XC2u0 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XC2u1 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XC2u2 b2 a2 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XC2u3 b2 a2 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
* Ci-: 16 units, top plate on the summing node xp (the high-impedance side), bottom plate
* on the outer node on, which is driven by vinn or by outn; Ci+: xn to op, op to vinp/outp.
* 4 pF: 2*C/Ci = 0.5 gives step 1 = FS/2, and kT/C of 4 pF is 32 uV at 27 C.
XCin0 xp on sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCin1 xp on sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCin2 xp on sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCin3 xp on sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCin4 xp on sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCin5 xp on sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCin6 xp on sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCin7 xp on sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCin8 xp on sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCin9 xp on sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCin10 xp on sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCin11 xp on sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCin12 xp on sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCin13 xp on sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCin14 xp on sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCin15 xp on sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCip0 xn op sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCip1 xn op sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCip2 xn op sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCip3 xn op sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCip4 xn op sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCip5 xn op sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCip6 xn op sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCip7 xn op sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCip8 xn op sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCip9 xn op sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCip10 xn op sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCip11 xn op sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCip12 xn op sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCip13 xn op sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCip14 xn op sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCip15 xn op sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
* Bottom-plate parasitics, estimate (removed once drawn): 8 fF a unit to the substrate
* (metal3 under 125 um2 plus fringe); two units' bottom plates on each DAC plate.
Cbp_a1 a1 vssa 16f
Cbp_b1 b1 vssa 16f
Cbp_a2 a2 vssa 16f
Cbp_b2 b2 vssa 16f
Cbp_on on vssa 128f
Cbp_op op vssa 128f
* Wire load estimate (removed once drawn): 50 fF on each summing node, 20 fF on each plate
Cw_xp xp vssa 50f
Cw_xn xn vssa 50f
Cw_a1 a1 vssa 20f
Cw_b1 b1 vssa 20f
Cw_a2 a2 vssa 20f
Cw_b2 b2 vssa 20f
*
* --- Switches (types above)
* SMP: outer plates track the input (0.4 to 1.4 V)
Xs_in_p op vinp smp_in smp_in_b vdda vssa capcore_tg
Xs_in_n on vinn smp_in smp_in_b vdda vssa capcore_tg
* fb: outer plates to the OTA outputs from FLIP to the end of the conversion
Xs_fb_p op outp fb fb_b vdda vssa capcore_tg
Xs_fb_n on outn fb fb_b vdda vssa capcore_tg
* SMP: summing plates at vcm; opened first (bottom-plate sampling)
Xs_cm_p xp vcm smp_cm smp_cm_b vdda vssa capcore_tg
Xs_cm_n xn vcm smp_cm smp_cm_b vdda vssa capcore_tg
* REF: plates a to refp, plates b to refn
Xs_refp_a1 a1 refp ref_b vdda capcore_refp
Xs_refp_a2 a2 refp ref_b vdda capcore_refp
Xs_refn_b1 b1 refn ref vssa capcore_refn
Xs_refn_b2 b2 refn ref vssa capcore_refn
* RST: both plates of the dumped cap to vcm, so it shares from zero
Xs_rst_a1 a1 vcm rst1 rst1_b vdda vssa capcore_tg
Xs_rst_b1 b1 vcm rst1 rst1_b vdda vssa capcore_tg
Xs_rst_a2 a2 vcm rst2 rst2_b vdda vssa capcore_tg
Xs_rst_b2 b2 vcm rst2 rst2_b vdda vssa capcore_tg
* SHARE: a to a, b to b
Xs_sh_a a1 a2 share share_b vdda vssa capcore_tg
Xs_sh_b b1 b2 share share_b vdda vssa capcore_tg
* DUMP, p = +1 (subtract): a to xn, b to xp
Xs_dp1_a a1 xn dp1 dp1_b vdda vssa capcore_tg
Xs_dp1_b b1 xp dp1 dp1_b vdda vssa capcore_tg
Xs_dp2_a a2 xn dp2 dp2_b vdda vssa capcore_tg
Xs_dp2_b b2 xp dp2 dp2_b vdda vssa capcore_tg
* DUMP, p = -1 (add): a to xp, b to xn
Xs_dm1_a a1 xp dm1 dm1_b vdda vssa capcore_tg
Xs_dm1_b b1 xn dm1 dm1_b vdda vssa capcore_tg
Xs_dm2_a a2 xp dm2 dm2_b vdda vssa capcore_tg
Xs_dm2_b b2 xn dm2 dm2_b vdda vssa capcore_tg
.ends capcore
