* flip: the integrator's output after SMP and FLIP, with the OTA, the bias and the extracted core (the sampler's transfer as the transistors show it)
* The bias, the OTA, the capacitor core and the comparator (strobe held low: its input load)
* as in the converter, built as benches/dump.sp builds them: the drives from sources through
* 50 ohm with 1 ns edges in the converter's order, but smp_in and ref from the clock
* generator's own drivers (below). The OTA leaves its preset at 300 ns and auto-zeroes
* with its gates on vcm while the core samples vin (smp_in, smp_cm) and charges C1 and C2
* to refp - refn (REF) until 2000 ns; az opens, azg falls (the main gates back on
* the summing nodes while smp_cm still holds them at vcm), smp_cm opens, smp_in and ref
* open, fb closes (FLIP). Read at 2060 ns, where a DUMP would start:
*   flip_vo     outp - outn, the integrator's output: vin as sampled, flipped and held
*               through the OTA's own gain, auto-zero and injection
*   flip_vref1  a1 - b1 and a2 - b2: what C1 and C2 hold once REF has opened, and after
*   flip_vref2  the output's move at FLIP (their plates couple to the outer plates)
* One run for each vin = -0.93, -0.5, -0.25, 0.25, 0.5, 0.91 V (the convert deck's range).
.param vin=0.25
Vdda vdda 0 {vdd}
Vref_p refp_s 0 1.4
Rrefp refp_s refp 50
Vref_n refn_s 0 0.4
Rrefn refn_s refn 50
Vvcm vcm_s 0 0.9
Rvcm vcm_s vcm 50
* the input, vin = vinp - vinn about vcm, through 100 ohm a side
Vinp vinp_s 0 {0.9 + vin/2}
Rinp vinp_s vinp 100
Vinn vinn_s 0 {0.9 - vin/2}
Rinn vinn_s vinn 100

* the blocks first, in the converter's order (spice/adc.spice: core, OTA, comparator, bias),
* so that at a mismatch sample they draw the same deviations as in the converter
Xcore vdda 0 vinp vinn refp refn vcm xp xn outp outn
+ smp_in smp_in_b smp_cm smp_cm_b ref ref_b fb fb_b rst1 rst1_b rst2 rst2_b
+ share share_b dp1 dp1_b dm1 dm1_b dp2 dp2_b dm2 dm2_b capcore
Xota vdda 0 pdo ib_ota xp xn outp outn vcm az azg ph1 ph2 ota
Xcmp vdda 0 pdb ib_cmp outp outn stb q qb comparator
Xbias vdda 0 pdb ib_ota ib_cmp bias

* drives: each through 50 ohm with 1 ns edges (smp_in and ref: below). The bias starts
* at 0; the OTA leaves its preset at 300 ns and auto-zeroes with its gates at vcm (az,
* azg) while the core samples (smp_in, smp_cm, ref) until 2000 ns; then az opens, azg
* falls (the main gates back on the summing nodes while smp_cm holds them at vcm), smp_cm
* opens, smp_in/ref open, fb closes (FLIP); no DUMP follows here.
.param h={vdd}
Vpdb pdb_s 0 0
Rpdb pdb_s pdb 50
Vpdo pdo_s 0 pwl(0 {h} 300n {h} 301n 0)
Rpdo pdo_s pdo 50
Vaz az_s 0 pwl(0 {h} 2000n {h} 2001n 0)
Raz az_s az 50
Vazg azg_s 0 pwl(0 {h} 2002n {h} 2003n 0)
Razg azg_s azg 50
Vcm1 smp_cm_s 0 pwl(0 {h} 2004n {h} 2005n 0)
Rcm1 smp_cm_s smp_cm 50
Vcm2 smp_cm_bs 0 pwl(0 0 2004n 0 2005n {h})
Rcm2 smp_cm_bs smp_cm_b 50
* smp_in, smp_in_b, ref and ref_b: the clock generator's own pad 2 and drivers (the
* sizes of spice/clkgen.spice: XRs2, XCs2, Xds2, Xsib, Xsii, Xrfb, Xrfi and their 10 fF
* wire loads), from a step at s2in, where its a31oi turns. What REF's opening leaves on
* C1 and C2 follows the edges of ref and ref_b: with 1 ns edges from sources this deck
* read 1.00214 V at tt, the converter's C1 holds 1.00314 V after REF opens (convert at
* tt), and with these drivers it reads 1.00315 V. smp_in and ref open about 2.8 ns after
* the step (2007.1 ns), 2.6 ns after smp_cm and 3.4 ns before fb (3.6 and 3.6 ns in the
* converter at tt).
Vs2in s2in 0 pwl(0 0 2004.3n 0 2004.4n {h})
XRs2 s2in ns2 0 sky130_fd_pr__res_high_po w=0.35 l=37
XCs2 ns2 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xds2 ns2 s2 vdda 0 clkgen_inv wn=1.3 wp=2
Xsib s2 smp_in_b vdda 0 clkgen_inv wn=5.2 wp=8
Xsii smp_in_b smp_in vdda 0 clkgen_inv wn=2.6 wp=4
Xrfb s2 ref_b vdda 0 clkgen_inv wn=2.6 wp=4
Xrfi ref_b ref vdda 0 clkgen_inv wn=1.3 wp=2
Cw_smp_in smp_in 0 10f
Cw_smp_in_b smp_in_b 0 10f
Cw_ref ref 0 10f
Cw_ref_b ref_b 0 10f
Vfb1 fb_s 0 pwl(0 0 2010n 0 2011n {h})
Rfb1 fb_s fb 50
Vfb2 fb_bs 0 pwl(0 {h} 2010n {h} 2011n 0)
Rfb2 fb_bs fb_b 50
Vdp1 dp1_s 0 0
Rdp1 dp1_s dp1 50
Vdp1b dp1_bs 0 {h}
Rdp1b dp1_bs dp1_b 50
* the switches not used here stay open
Vlo lo_s 0 0
Rlo lo_s lo 50
Vhi hi_s 0 {h}
Rhi hi_s hi 50
Rr1 lo rst1 1
Rr1b hi rst1_b 1
Rr2 lo rst2 1
Rr2b hi rst2_b 1
Rsh lo share 1
Rshb hi share_b 1
Rdm1 lo dm1 1
Rdm1b hi dm1_b 1
Rdp2 lo dp2 1
Rdp2b hi dp2_b 1
Rdm2 lo dm2 1
Rdm2b hi dm2_b 1
Rst lo stb 1
* CMFB phases: 8 MHz, non-overlapping (ph1 in the clock's high half)
Vph1 ph1_s 0 pulse(0 {h} 1n 1n 1n 58n 125n)
Rph1 ph1_s ph1 50
Vph2 ph2_s 0 pulse(0 {h} 64n 1n 1n 58n 125n)
Rph2 ph2_s ph2 50


.options reltol=1e-4 klu
.control
save v(xcore.a1) v(xcore.b1) v(xcore.a2) v(xcore.b2) v(outp) v(outn)
foreach v -0.93 -0.5 -0.25 0.25 0.5 0.91
  alterparam vin=$v
  reset
  tran 0.2n 2062n 0 0.5n
  let d = v(outp) - v(outn)
  let r1 = v(xcore.a1) - v(xcore.b1)
  let r2 = v(xcore.a2) - v(xcore.b2)
  meas tran fo find d at=2060n
  meas tran f1 find r1 at=2060n
  meas tran f2 find r2 at=2060n
  let flip_vin = $v
  let flip_vo = fo
  let flip_vref1 = f1
  let flip_vref2 = f2
  print flip_vin
  print flip_vo
  print flip_vref1
  print flip_vref2
  destroy all
end
.endc
.end
