* capcore: the switched-capacitor core of the mismatch-shaping SAR ADC.
* C1 and C2: the two floating DAC caps (2 pF each, plates a/b), charged to refp-refn in
* SMP (REF), reset to vcm (RST), shared (SHARE) and dumped across the summing nodes xp/xn
* (DUMP), directly or crossed. Ci+ (xn to outp side) and Ci- (xp to outn side), 8 pF each,
* sample vinp/vinn on their outer plates during SMP with the summing plates at vcm, then
* close around the OTA (fb), so the integrator output starts at vin (FLIP).
* Each DUMP moves the differential output by 2*C*V(k)/Ci = 0.5*V(k): step 1 is FS/2.
* Polarity: dp* (decision p = +1) connects plate a to xn and b to xp, which lowers
* outp - outn by 0.5*V(k); dm* (p = -1) connects a to xp, b to xn and raises it.
* The drawn core (layout/capcore.py) is what the converter simulates: its extracted netlist
* carries the wiring and bottom-plate capacitance, so none is estimated here.
*
* Switch types. Low-Vt transmission gates for nodes near mid-rail (a standard-Vt pair
* measured 106 kohm at 0.9 V at ss_cold). Off, every gate sits at the far rail; a plate
* charged to refp = 1.4 V faces PMOS gates only 0.31 V beyond it at 1.71 V, so the PMOS
* that touch a held plate leak most at ff, 1.71 V, 105 C.
* capcore_tg (fb, and RST, SHARE and DUMP on the DAC plates): nfet_01v8_lvt 12/0.15 with
* pfet_01v8_lvt 24/0.35 (the shortest low-Vt PMOS). A wider gate with a longer PMOS (NMOS
* 36/0.15, PMOS 36/0.55) held a plate's leakage at ff, 1.71 V, 105 C to 0.48 nA against
* 5.4 nA from these gates, but it injects more charge on the plates, and in the whole run
* that carried it the converter's DC error over the five mismatch samples rose to 5.84 LSB
* (doc/design-notes.md; the injection is the suspected cause, not isolated by a run): kept
* at this size, the leakage at that crossing stays listed.
.subckt capcore_tg a b s s_b vdda vssa
XN a s b vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP a s_b b vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends capcore_tg
* capcore_tgs (smp_in, smp_cm): twice capcore_tg, so that the 100 ohm source, the input
* gate and smp_cm stay <= 1.6 kohm over 0.4 to 1.4 V at ss_cold (tracking tau <= 13 ns on
* the 8 pF of Ci) without a bootstrap (0.75 kohm drawn); smp_in_b and smp_cm_b carry
* 0.30 pF at ff_hot, as much as a plate gate's s_b line.
.subckt capcore_tgs a b s s_b vdda vssa
XN a s b vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP a s_b b vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
.ends capcore_tgs
* capcore_refp: refp (1.4 V) to a plate, a standard-Vt PMOS alone (Vgs = -1.4 V when on).
* Off, its gate is only 0.31 V above refp at 1.71 V: a low-Vt 16/0.35 leaked 2.4 nA at ff,
* 1.71 V, 105 C, this one 13 pA. 27.5/0.18 (L just above the 0.15 minimum, where the
* standard PMOS still leaks 50 pA): 0.31 kohm at ss_cold against 0.36 for the low-Vt one,
* so the 2 pF plate settles faster, and its channel is smaller (W*L 5.0 um2 against 5.6),
* so it injects less: 11 fC against 14 at ss_cold.
.subckt capcore_refp plate refp s_b vdda
XP plate s_b refp vdda sky130_fd_pr__pfet_01v8 w=27.5 l=0.18 ad=7.98 as=7.98 pd=55.58 ps=55.58
.ends capcore_refp
* capcore_refn: refn (0.4 V) to a plate, low-Vt NMOS alone. 8/0.3: L >= 0.3 um where a held
* plate faces a reference (leakage budget 0.4 nA a plate at ff_hot); off, its gate is 0.4 V
* below refn.
.subckt capcore_refn plate refn s vssa
XN plate s refn vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends capcore_refn
* capcore_unit: one stacked MIM unit, t to b, about 0.49 pF in 11.5 x 11.5 um. A
* cap_mim_m3_1 (t on its top plate, capm, b on metal3) under a cap_mim_m3_2 (b on its top
* plate, capm2, t on metal4): the metal3 bottom plate, the one that faces the substrate,
* is b. The upper plate is 10.6 um square so that the capm contacts of t clear it.
* Each unit is its own mismatch draw (2.8 %/sqrt(um2) for each of the two).
.subckt capcore_unit t b
XC1 t b sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XC2 b t sky130_fd_pr__cap_mim_m3_2 w=10.6 l=10.6
.ends capcore_unit
*
.subckt capcore vdda vssa vinp vinn refp refn vcm xp xn outp outn
+ smp_in smp_in_b smp_cm smp_cm_b ref ref_b fb fb_b rst1 rst1_b rst2 rst2_b
+ share share_b dp1 dp1_b dm1 dm1_b dp2 dp2_b dm2 dm2_b
*
* --- Capacitors, units first t then b.
* C1 = 4 units between a1 and b1, two of them reversed, so that each plate carries two
* units' metal3 bottom plates and the plates stay balanced for sharing and dumping.
* sigma(alpha) = 0.064 % with 2.8 %/sqrt(um2) a MIM instance (8 instances of 112 to 125 um2
* a cap); the drawn core's systematic alpha is a few ppm (its own row).
XC1u0 a1 b1 capcore_unit
XC1u1 a1 b1 capcore_unit
XC1u2 b1 a1 capcore_unit
XC1u3 b1 a1 capcore_unit
* C2: the same, between a2 and b2
XC2u0 a2 b2 capcore_unit
XC2u1 a2 b2 capcore_unit
XC2u2 b2 a2 capcore_unit
XC2u3 b2 a2 capcore_unit
* Ci-: 16 units, t on the summing node xp (the high-impedance side), b (metal3, facing the
* substrate) on the outer node on, which is driven by vinn or by outn; Ci+: xn to op.
* 8 pF: 2*C/Ci = 0.5 gives step 1 = FS/2; kT/C of 8 pF is 23 uV at 27 C.
XCin0 xp on capcore_unit
XCin1 xp on capcore_unit
XCin2 xp on capcore_unit
XCin3 xp on capcore_unit
XCin4 xp on capcore_unit
XCin5 xp on capcore_unit
XCin6 xp on capcore_unit
XCin7 xp on capcore_unit
XCin8 xp on capcore_unit
XCin9 xp on capcore_unit
XCin10 xp on capcore_unit
XCin11 xp on capcore_unit
XCin12 xp on capcore_unit
XCin13 xp on capcore_unit
XCin14 xp on capcore_unit
XCin15 xp on capcore_unit
XCip0 xn op capcore_unit
XCip1 xn op capcore_unit
XCip2 xn op capcore_unit
XCip3 xn op capcore_unit
XCip4 xn op capcore_unit
XCip5 xn op capcore_unit
XCip6 xn op capcore_unit
XCip7 xn op capcore_unit
XCip8 xn op capcore_unit
XCip9 xn op capcore_unit
XCip10 xn op capcore_unit
XCip11 xn op capcore_unit
XCip12 xn op capcore_unit
XCip13 xn op capcore_unit
XCip14 xn op capcore_unit
XCip15 xn op capcore_unit
*
* --- Switches (types above)
* SMP: outer plates track the input (0.4 to 1.4 V)
Xs_in_p op vinp smp_in smp_in_b vdda vssa capcore_tgs
Xs_in_n on vinn smp_in smp_in_b vdda vssa capcore_tgs
* fb: outer plates to the OTA outputs from FLIP to the end of the conversion
Xs_fb_p op outp fb fb_b vdda vssa capcore_tg
Xs_fb_n on outn fb fb_b vdda vssa capcore_tg
* SMP: summing plates at vcm; opened first (bottom-plate sampling)
Xs_cm_p xp vcm smp_cm smp_cm_b vdda vssa capcore_tgs
Xs_cm_n xn vcm smp_cm smp_cm_b vdda vssa capcore_tgs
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
