* capcore_hold: what a dump and an output step couple onto the held cap of the core
* The core alone (its extracted netlist under signoff), as in benches/capcore_alpha.sp:
* references, vcm, the summing nodes xp/xn and the outputs outp/outn on sources through
* 50 ohm (the summing nodes at vcm, as the integrator holds them), fb closed so that the
* outer Ci plates follow the outputs, the other switches open unless driven below.
* While one cap dumps, the other floats; what couples between the two caps' plates moves
* the held cap's difference, and the held cap shares next (with a ratio of 1, the held
* cap's error is the next step's).
*
* Method, in six slots of 300 ns (1 ns edges):
*   slot 0  REF charges both caps to refp - refn (to 100 ns); C1 dumps (dp1, 160 to 260 ns)
*           while C2 floats: dh = (a2 - b2) at 290 ns less at 150 ns, vt1 = a1 - b1 at 150 ns
*   slot 1  C1, now empty, dumps again (460 to 560 ns): dz = the same difference over the
*           same window (450 to 590 ns), what does not scale with the dumped voltage (the
*           DUMP lines' edges, a held plate's leakage)
*           hold_dump_1_ppm = 1e6 (dh - dz)/vt1, the held C2 against the dumped C1's voltage
*   slots 2, 3  the same the other way round: REF again, C2 dumps (dp2) while C1 floats
*           (hold_dump_2_ppm)
*   slot 4  REF again (both caps hold 1 V), then outp - outn steps by +0.5 V (outp +0.25 V,
*           outn -0.25 V, at 1360 ns: a first step's swing); each held cap's difference is
*           read at 1350 and 1490 ns
*   slot 5  the outputs step back at 1660 ns; read at 1650 and 1790 ns.
*           hold_out_K_ppm = 1e6 (dh_up - dh_down)/(dvo_up - dvo_down) for cap K, dvo the
*           measured change of outp - outn: the drift common to both windows (leakage)
*           cancels
* Printed: hold_dump_1_ppm, hold_dump_2_ppm (signed) and hold_dump_ppm, the larger |.|
* (row core_hold_dump); hold_out_1_ppm, hold_out_2_ppm (signed) and hold_out_ppm, the larger
* |.| (row core_hold_out); vt1_v, vt2_v, dvo_v, and the zero dumps' parts zero_1_uv,
* zero_2_uv. From the capacitance matrix (model/decks/caps.sp), with Ce = C + (Cpa + Cpb)/4:
*   hold_dump = -Kd/(4 Ce), Kd = C(a1,a2) + C(b1,b2) - C(a1,b2) - C(b1,a2)
*   hold_out_K = Ko_K/(4 Ce), Ko_K = [C(aK,op) - C(aK,on)] - [C(bK,op) - C(bK,on)]
* plus what is not linear in the plates' voltages (the switches' junctions).
.options reltol=1e-5 abstol=1e-14 method=trap
Vdd vdda 0 {vdd}
Vrp refps 0 1.4
Rrp refps refp 50
Vrn refns 0 0.4
Rrn refns refn 50
Vcm vcms 0 0.9
Rcm vcms vcm 50
Vxp xps 0 0.9
Rxp xps xp 50
Vxn xns 0 0.9
Rxn xns xn 50
* the outputs: +0.25 V / -0.25 V a side from 1360 to 1660 ns
Vop ops 0 PWL(0 0.9 1360n 0.9 1361n 1.15 1660n 1.15 1661n 0.9)
Rop ops outp 50
Von ons 0 PWL(0 0.9 1360n 0.9 1361n 0.65 1660n 0.65 1661n 0.9)
Ron ons outn 50
Vip vinp 0 0.9
Vin vinn 0 0.9
* REF at the start of slots 0, 2 and 4 (on to 100 ns into the slot)
Vref ref 0 PWL(0 {vdd} 100n {vdd} 101n 0 600n 0 601n {vdd} 700n {vdd} 701n 0
+ 1200n 0 1201n {vdd} 1300n {vdd} 1301n 0)
Vref_b ref_b 0 PWL(0 0 100n 0 101n {vdd} 600n {vdd} 601n 0 700n 0 701n {vdd}
+ 1200n {vdd} 1201n 0 1300n 0 1301n {vdd})
* dp1 in slots 0 and 1, dp2 in slots 2 and 3, 160 to 261 ns into the slot
Vdp1 dp1 0 PWL(0 0 160n 0 161n {vdd} 260n {vdd} 261n 0 460n 0 461n {vdd} 560n {vdd} 561n 0)
Vdp1_b dp1_b 0 PWL(0 {vdd} 160n {vdd} 161n 0 260n 0 261n {vdd} 460n {vdd} 461n 0 560n 0
+ 561n {vdd})
Vdp2 dp2 0 PWL(0 0 760n 0 761n {vdd} 860n {vdd} 861n 0 1060n 0 1061n {vdd} 1160n {vdd}
+ 1161n 0)
Vdp2_b dp2_b 0 PWL(0 {vdd} 760n {vdd} 761n 0 860n 0 861n {vdd} 1060n {vdd} 1061n 0 1160n 0
+ 1161n {vdd})
Vdm1 dm1 0 0
Vdm1_b dm1_b 0 {vdd}
Vdm2 dm2 0 0
Vdm2_b dm2_b 0 {vdd}
* fb closed; the other switches open
Vfb fb 0 {vdd}
Vfb_b fb_b 0 0
Vsi smp_in 0 0
Vsi_b smp_in_b 0 {vdd}
Vsc smp_cm 0 0
Vsc_b smp_cm_b 0 {vdd}
Vr1 rst1 0 0
Vr1_b rst1_b 0 {vdd}
Vr2 rst2 0 0
Vr2_b rst2_b 0 {vdd}
Vsh share 0 0
Vsh_b share_b 0 {vdd}
Xcore vdda 0 vinp vinn refp refn vcm xp xn outp outn
+ smp_in smp_in_b smp_cm smp_cm_b ref ref_b fb fb_b rst1 rst1_b rst2 rst2_b
+ share share_b dp1 dp1_b dm1 dm1_b dp2 dp2_b dm2 dm2_b capcore
.control
save v(xcore.a1) v(xcore.b1) v(xcore.a2) v(xcore.b2) v(outp) v(outn)
tran 0.05n 1800n 0 0.5n
let h1 = v(xcore.a1) - v(xcore.b1)
let h2 = v(xcore.a2) - v(xcore.b2)
* the held differences less 1 V: meas keeps 7 digits, so the ppm changes are read on what is
* left after the 1 V
let d1 = h1 - 1
let d2 = h2 - 1
let vo = v(outp) - v(outn)
* C1 dumps, C2 held
meas tran vt1 find h1 at=150n
meas tran h2_a find d2 at=150n
meas tran h2_b find d2 at=290n
meas tran h2_c find d2 at=450n
meas tran h2_d find d2 at=590n
* C2 dumps, C1 held
meas tran vt2 find h2 at=750n
meas tran h1_a find d1 at=750n
meas tran h1_b find d1 at=890n
meas tran h1_c find d1 at=1050n
meas tran h1_d find d1 at=1190n
* output step up and back
meas tran o1_a find d1 at=1350n
meas tran o1_b find d1 at=1490n
meas tran o1_c find d1 at=1650n
meas tran o1_d find d1 at=1790n
meas tran o2_a find d2 at=1350n
meas tran o2_b find d2 at=1490n
meas tran o2_c find d2 at=1650n
meas tran o2_d find d2 at=1790n
meas tran vo_a find vo at=1350n
meas tran vo_b find vo at=1490n
meas tran vo_c find vo at=1650n
meas tran vo_d find vo at=1790n
let zero_1_uv = 1e6*(h2_d - h2_c)
let zero_2_uv = 1e6*(h1_d - h1_c)
let hold_dump_1_ppm = 1e6*((h2_b - h2_a) - (h2_d - h2_c))/vt1
let hold_dump_2_ppm = 1e6*((h1_b - h1_a) - (h1_d - h1_c))/vt2
let ad1 = abs(hold_dump_1_ppm)
let ad2 = abs(hold_dump_2_ppm)
let hold_dump_ppm = ad1*(ad1 ge ad2) + ad2*(ad1 lt ad2)
let dvo_v = ((vo_b - vo_a) - (vo_d - vo_c))/2
let hold_out_1_ppm = 1e6*((o1_b - o1_a) - (o1_d - o1_c))/(2*dvo_v)
let hold_out_2_ppm = 1e6*((o2_b - o2_a) - (o2_d - o2_c))/(2*dvo_v)
let ao1 = abs(hold_out_1_ppm)
let ao2 = abs(hold_out_2_ppm)
let hold_out_ppm = ao1*(ao1 ge ao2) + ao2*(ao1 lt ao2)
print vt1 vt2 dvo_v zero_1_uv zero_2_uv
print hold_dump_1_ppm hold_dump_2_ppm hold_dump_ppm
print hold_out_1_ppm hold_out_2_ppm hold_out_ppm
.endc
.end
