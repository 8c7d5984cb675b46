* capcore: the switched-capacitor core of the mismatch-shaping SAR ADC.
* C1 and C2: the two floating DAC caps (2 pF each, plates a/b), charged to refp-refn in
* SMP (REF), reset (RST: plates a and b together), shared (SHARE) and dumped across the
* summing nodes xp/xn (DUMP), directly or crossed. Ci+ (xn to outp side) and Ci- (xp to
* outn side), 8 pF each, sample vinp/vinn on their outer plates during SMP with the summing
* plates at vcm, then close around the OTA (fb), so the integrator output starts at vin
* (FLIP).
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
* Each plate carries the same devices as its partner (a1 as b1, a2 as b2): one REF gate, the
* RST gate between them, two DUMP gates, a SHARE gate and a SHARE gate's crossed twin. A
* plate's parasitic capacitance times its common mode's offset from the summing nodes turns
* into a differential charge with the dump's polarity unless both plates carry the same;
* and both plates are injected alike when a gate opens.
* Polarity error of a DUMP (benches/dump.sp, dpdm_uv): over the five mismatch samples at tt
* it came from the threshold mismatch of the gates that open on the plates (scratch runs of
* the dump deck with chosen devices' mismatch off): that of the RST gates (each plate to vcm
* through its own gate, so each took its own charge at opening) and that of the DUMP gates,
* whose channel charge, taken from the integrator while DUMP is closed, only partly comes
* back at the opening (open: 28 to 114 uV over the five samples, doc/design-notes.md).
* capcore_tg (SHARE and DUMP on the DAC plates): nfet_01v8_lvt 12/0.15 with
* pfet_01v8_lvt 24/0.35 (the shortest low-Vt PMOS): 666 ohm worst over 0.35 to 1.45 V at
* ss_cold (scratch DC deck). Its threshold mismatch (pfet_01v8_lvt 10.9 mV um, nfet_01v8_lvt
* 5.5 mV um in the kit's models) sets the DUMP's polarity error; a smaller gate misses
* 1 kohm (NMOS 12/0.15 with PMOS 12/0.35: 1.2 kohm), a longer PMOS carries more mismatch
* charge. A wider gate with a longer PMOS (NMOS 36/0.15, PMOS 36/0.55) held a plate's leakage
* at ff, 1.71 V, 105 C to 0.48 nA against 5.4 nA, but the converter's DC error over the five
* mismatch samples rose to 5.84 LSB with it (doc/design-notes.md): the DUMP gates stay at
* this size, and their leakage at that crossing stays listed.
.subckt capcore_tg a b s s_b vdda vssa
XN a s b vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP a s_b b vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends capcore_tg
* capcore_tgf (fb): four times capcore_tg, nfet_01v8_lvt 48/0.15 with pfet_01v8_lvt 96/0.35.
* fb stays closed from FLIP to the end of the conversion, so each 8 pF Ci reaches its OTA
* output through it: its resistance, with Ci and the summing node's capacitance, made a pole
* near the hold loop's 90 MHz crossover (capcore_tg: 45.0 deg of hold margin at ss_cold in
* ota_ac, the loop as placed, with the OTA's input gates of then). Its injection and its
* threshold mismatch do not reach the summing nodes (it closes with them floating and the
* OTA driving its other side), so only the drive's load grows.
.subckt capcore_tgf a b s s_b vdda vssa
XN a s b vssa sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XP a s_b b vdda sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 ad=27.84 as=27.84 pd=192.58 ps=192.58
.ends capcore_tgf
* capcore_tgs (smp_in, smp_cm): twice capcore_tg, so that the 100 ohm source, the input
* gate and smp_cm stay <= 1.6 kohm over 0.4 to 1.4 V at ss_cold (tracking tau <= 13 ns on
* the 8 pF of Ci) without a bootstrap (0.75 kohm drawn); smp_in_b and smp_cm_b carry
* 0.30 pF at ff_hot, as much as a plate gate's s_b line.
.subckt capcore_tgs a b s s_b vdda vssa
XN a s b vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP a s_b b vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
.ends capcore_tgs
* capcore_rst: RST across the cap, plate a to plate b. One gate sets the cap's difference to
* zero, and what it injects at opening splits alike onto both plates (drawn as two mirrored
* halves), so its threshold mismatch moves only their common mode. Two gates to vcm left
* each plate its own gate's charge: in mismatch sample 4 at tt, 43 and 66 uV of 2 e1 a dump
* in the dump deck's converter-like cycles, 6 and 8 uV with their mismatch off (scratch
* copy). The plates' common mode is then set by the DUMPs (the summing nodes) and REF.
* NMOS 24/0.15 with pfet_01v8_lvt 36/0.5: 776 ohm worst over 0.35 to 1.45 V at ss_cold
* (scratch DC deck; 810 ohm drawn, switches). L = 0.5 because off it holds a cap's 1 V
* after REF (a at 1.4 V, b at 0.4 V, its gate 0.31 V beyond a at 1.71 V): 0.24 nA at ff,
* 1.71 V, 105 C against 2.9 nA with the plate gate's PMOS 24/0.35 (scratch DC deck).
* rst_b carries about as much gate as the two gates to vcm did (PMOS W*L 18 um2 against
* 16.8).
.subckt capcore_rst a b s s_b vdda vssa
XN a s b vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP a s_b b vdda sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
.ends capcore_rst
* capcore_ref: a plate to its reference (a to refp = 1.4 V, b to refn = 0.4 V), the same gate
* on both plates: a standard-Vt PMOS that carries refp, and a low-Vt NMOS that carries refn.
* Off, a PMOS on a plate at 1.4 V leaks unless standard-Vt (its gate only 0.31 V beyond it
* at 1.71 V: a low-Vt 16/0.35 leaked 2.4 nA at ff, 1.71 V, 105 C, a standard-Vt one 13 pA);
* the NMOS is 0.3 um long where a held plate faces a reference (off, its gate is 0.4 V
* below refn). With one such gate on each plate, both plates carry the same load and REF's
* opening injects both alike. PMOS 11/0.18 and NMOS 4/0.3 (0.4 and 0.5 times the width of
* the single-device switches before): less charge at REF's opening, on the plates' common
* mode and in their mismatch; REF still charges the 2 pF caps within a few ns (760 and
* 378 ohm at ss_cold, switches) of the 129 ns that SMP gives it.
.subckt capcore_ref plate vr s s_b vdda vssa
XN plate s vr vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP plate s_b vr vdda sky130_fd_pr__pfet_01v8 w=11 l=0.18 ad=3.19 as=3.19 pd=22.58 ps=22.58
.ends capcore_ref
* capcore_tgd: the crossed twin of a SHARE gate (a1 to b2, b1 to a2), held off: gate n on
* vssa, gate p on vdda. A layout device: the SHARE gate couples its own terminals (a1 to a2,
* b1 to b2) by its source/drain strips, about 3 fF a drawn half (extracted), and while one
* cap dumps such a like coupling moves the floating held cap's difference by
* -Kd*V/(4*Ce) (Kd = C(a1,a2) + C(b1,b2) - C(a1,b2) - C(b1,a2), Ce = C + (Cpa + Cpb)/4);
* the twin, drawn from the same strips beside each SHARE half, gives the crossed pairs the
* same coupling (benches/capcore_hold.sp: 927 ppm of each dump without it at tt, 26 ppm
* with it and the layout's other changes). The SHARE gate's size; standard-Vt, since it
* only has to be there: off, it leaks far less onto a held plate than a low-Vt gate.
.subckt capcore_tgd a b vdda vssa
XN a vssa b vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP a vdda b vdda sky130_fd_pr__pfet_01v8 w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends capcore_tgd
* capcore_unit: one stacked MIM unit, t to b, about 0.49 pF in 11.5 x 11.5 um. A
* cap_mim_m3_1 (t on its top plate, capm, b on metal3) under a cap_mim_m3_2 (b on its top
* plate, capm2, t on metal4): the metal3 bottom plate, the one that faces the substrate,
* is b. The upper plate is 10.6 um square so that the capm contacts of t clear it.
* Each unit is its own mismatch draw: sigma(C)/C = 0.47 %/sqrt(um2) for each of the two in
* the kit's models that the benches simulate (sw_mm_cmim).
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
* sigma(alpha) = 0.010 % with 0.47 %/sqrt(um2) a MIM instance (8 instances of 112 to 125 um2
* a cap; 101 ppm from the model's block runs at tt, model/params.py); the drawn core's
* systematic alpha is a few ppm (its own row).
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
Xs_fb_p op outp fb fb_b vdda vssa capcore_tgf
Xs_fb_n on outn fb fb_b vdda vssa capcore_tgf
* SMP: summing plates at vcm; opened first (bottom-plate sampling)
Xs_cm_p xp vcm smp_cm smp_cm_b vdda vssa capcore_tgs
Xs_cm_n xn vcm smp_cm smp_cm_b vdda vssa capcore_tgs
* REF: plates a to refp, plates b to refn
Xs_ref_a1 a1 refp ref ref_b vdda vssa capcore_ref
Xs_ref_b1 b1 refn ref ref_b vdda vssa capcore_ref
Xs_ref_a2 a2 refp ref ref_b vdda vssa capcore_ref
Xs_ref_b2 b2 refn ref ref_b vdda vssa capcore_ref
* RST: the dumped cap's plates together, so it shares from zero
Xs_rst_1 a1 b1 rst1 rst1_b vdda vssa capcore_rst
Xs_rst_2 a2 b2 rst2 rst2_b vdda vssa capcore_rst
* SHARE: a to a, b to b
Xs_sh_a a1 a2 share share_b vdda vssa capcore_tg
Xs_sh_b b1 b2 share share_b vdda vssa capcore_tg
* SHARE's crossed twins (layout devices, held off): a1 couples to b2 and b1 to a2 as a1 to a2
* and b1 to b2 through the SHARE gate
Xs_shx_ab a1 b2 vdda vssa capcore_tgd
Xs_shx_ba b1 a2 vdda vssa capcore_tgd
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
