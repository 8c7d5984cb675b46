* dump: what a DUMP delivers for each set (dp1, dm1, dp2, dm2), and the charge left on the cap
* The bias, the OTA, the capacitor core and the comparator (strobe held low: its input load)
* as in the converter; the core's and the OTA's drives come from sources through 50 ohm
* (edges below), in the converter's order, in one transient. The OTA starts and auto-zeroes
* while the core samples vin = 0 and REF charges C1 and C2 to refp - refn = 1 V (to 2000 ns);
* the core flips (fb) and C1 dumps (dp1) for 55 ns (2070 to 2125 ns; the shortest DUMP that
* the clock generator guarantees). Then cycles of 125 ns, cycle j from 2125 + 125 j ns, DUMP
* from 70 to 125 ns into its cycle (in the CMFB's ph2, as the first), vo = outp - outn read
* 40 ns into each cycle (where the converter's strobe reads it: settled, after the last DUMP
* has opened) and at the end of each DUMP (124.5 ns, before it opens):
*   0        REF at 1 V (4 to 60 ns), dm1: vo back near 0
*   1 to 18  six blocks of three cycles: RST of both caps (6 to 21 ns), REF (25 ns to 30 ns
*            into the next cycle) with the references at vcm +/- s/2, then a dump of C1 and
*            one of C2: s = +V (dp1, dm2), +V (dm1, dp2), -V (dp1, dm2), -V (dm1, dp2),
*            0 (dp1, dm2), 0 (dm1, dp2); V = 31.25 mV, where SHARE leaves the plates for
*            step 6. Each REF starts from reset caps, so what it leaves is the same for both
*            sets at a step.
*   19 to 26 converter-like: RST of the cap dumped last (6 to 21 ns; both in cycle 19), SHARE
*            (25 to 62 ns), DUMP: dp1 dm2 dm1 dp2 dp1 dm2 dm1 dp2. Each cap shares from
*            reset, so what it holds settles within two cycles to what RST and SHARE leave.
*
* 1. Charge left on the dumped cap (the model's block runs read these).
* left = ((a1 - b1) at the end of a dp1 DUMP less zero) over (a1 - b1) before it, for the
* 1 V DUMP (vo from 0 to -0.5 V) and the +V one of cycle 2 (vo from about 0 to -15.6 mV);
* zero is a1 - b1 at the end of the 0 V dp1 DUMP of cycle 14 (vo about 0), what does not
* scale with the step (the OTA's residual offset, injection). A linear integrator leaves the
* same fraction for both steps; the difference is the MSB's weight error against the small
* steps (slew and incomplete settling of 0.5 V).
*   left_1v_pct, left_31mv_pct, left_diff_pct (row dump_match), zero_uv (zero: xn - xp at
*   the end of a DUMP, the model's per-dump offset), slew_vus (the slower side's fastest
*   output edge in the 1 V DUMP: outp falls, outn rises)
*
* 2. The output step of each set. A set's step dVo is vo 40 ns into the next cycle less vo
* 40 ns into its own. Sign convention: the cap holds a - b = s, and
*   dVo(set, s) = -p S(s) + e0 + p e1,  p = +1 for dp (a to xn, b to xp: lowers vo),
*   p = -1 for dm (a to xp, b to xn), S(s) = 0.5 s nominally (2C/Ci).
* e0 (the same sign for both sets; the OTA's residual offset left on each dumped cap, R1)
* and e1 (the sign of p: the polarity error) of each cap, output-referred, a dump:
*   at 0 V:   e0 = (dVo(dp,0) + dVo(dm,0))/2,  e1 = (dVo(dp,0) - dVo(dm,0))/2
*   at +/-V:  Sum(set) = dVo(set,+V) + dVo(set,-V) = 2 (e0 + p e1), S cancels:
*             e0 = (Sum(dp) + Sum(dm))/4,       e1 = (Sum(dp) - Sum(dm))/4
* The REF-charged steps carry what REF's opening leaves on each plate; the converter-like
* cycles carry what RST and SHARE leave, as a conversion's later steps do.
*   dvo_SET_p_uv, dvo_SET_m_uv, dvo_SET_0_uv   each step (+V, -V, 0), SET = dp1 dm1 dp2 dm2
*   e0_cK_0_uv, e1_cK_0_uv, e0_cK_v_uv, e1_cK_v_uv   per cap K = 1, 2 and step size
*   e1_end_cK_uv   e1 at 0 V read at the DUMP's end, before it opens (the rest of e1 comes
*                  from the DUMP gates' injection at their opening)
*   dpdm_seq_c1_uv, dpdm_seq_c2_uv   dVo(dp) - dVo(dm) of each cap in cycles 23 to 26: a
*                  0 V step as a conversion's later steps see it (2 e1 with RST and SHARE in
*                  front in place of REF)
*   dpdm_uv        the largest |2 e1| over the two caps and the steps: 0 V and +/-V through
*                  REF, 0 V through RST and SHARE (row dump_dpdm)
*
* 3. Common modes, mV from vcm (0.9 V):
*   cm_ref_mv      the plates' common mode, (a + b)/2 - vcm, mean of C1 and C2, after REF at
*                  1 V opens (2060 ns)
*   cm_cK_rst_mv, cm_cK_share_mv, cm_cK_dump_mv   the same for cap K after its RST opens,
*                  after SHARE opens and after its DUMP opens (cycles 25 to 27)
*   cm_x_mv, cm_x_end_mv   the summing nodes' common mode, (xp + xn)/2 - vcm, before DUMP and
*                  at its end (cycle 26)
* The plates' parasitic capacitances of the drawn core (cp_a1 ... cp_b2) are printed by the
* model's block run of the capacitance matrix (model/decks/caps.sp, through model/params.py).
.param vseq=0.03125
Vdda vdda 0 {vdd}
* references through 50 ohm: 1.4 / 0.4 V, then each block's vcm +/- s/2
Vrefp refp_s 0 pwl(0 1.4 2250n 1.4 2251n {0.9+vseq/2} 3000n {0.9+vseq/2}
+ 3001n {0.9-vseq/2} 3750n {0.9-vseq/2} 3751n 0.9)
Rrefp refp_s refp 50
Vrefn refn_s 0 pwl(0 0.4 2250n 0.4 2251n {0.9-vseq/2} 3000n {0.9-vseq/2}
+ 3001n {0.9+vseq/2} 3750n {0.9+vseq/2} 3751n 0.9)
Rrefn refn_s refn 50
Vvcm vcm_s 0 0.9
Rvcm vcm_s vcm 50
* vin = 0: both inputs at vcm through 100 ohm a side
Vin vin_s 0 0.9
Rinp vin_s vinp 100
Rinn vin_s vinn 100

* the blocks first, in the converter's order (spice/adc.spice: core, OTA, comparator, bias),
* so that at a mismatch sample they draw the same deviations as in the converter (the
* model's block runs read this deck at the converter's samples)
Xcore vdda 0 vinp vinn refp refn vcm xp xn outp outn
+ smp_in smp_in_b smp_cm smp_cm_b ref ref_b fb fb_b rst1 rst1_b rst2 rst2_b
+ share share_b dp1 dp1_b dm1 dm1_b dp2 dp2_b dm2 dm2_b capcore
Xota vdda 0 pdo ib_ota xp xn outp outn vcm az azg ph1 ph2 ota
Xcmp vdda 0 pdb ib_cmp outp outn stb q qb comparator
Xbias vdda 0 pdb ib_ota ib_cmp bias

* drives: each through 50 ohm, with 1 ns edges to the end of FLIP and 0.2 ns edges from the
* first DUMP on, each complement (_b) line 0.1 ns ahead of its line at both edges: the clock
* generator's drivers switch the core's gates so (0.1 to 0.3 ns, 10 to 90 %; the PMOS gate
* 0.1 to 0.2 ns ahead, convert bench at tt), and the gates' injection depends on it. The
* bias starts at 0; the OTA leaves its
* preset at 300 ns and auto-zeroes with its gates at vcm (az, azg) while the core samples
* (smp_in, smp_cm, ref) until 2000 ns; then az opens, azg falls (the main gates back on the
* summing nodes while smp_cm holds them at vcm), smp_cm opens, smp_in/ref open, fb closes
* (FLIP), each 1 ns after the last edge ends; then DUMP 1 and the cycles (lists below).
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
Vsi1 smp_in_s 0 pwl(0 {h} 2006n {h} 2007n 0)
Rsi1 smp_in_s smp_in 50
Vsi2 smp_in_bs 0 pwl(0 0 2006n 0 2007n {h})
Rsi2 smp_in_bs smp_in_b 50
Vfb1 fb_s 0 pwl(0 0 2009n 0 2010n {h})
Rfb1 fb_s fb 50
Vfb2 fb_bs 0 pwl(0 {h} 2009n {h} 2010n 0)
Rfb2 fb_bs fb_b 50
* REF (from the start to 2006 ns, with smp_in), DUMP, RST and SHARE (ns)
Vref ref_s 0 pwl(0n {h} 2006n {h} 2007n 0 2129n 0 2129.2n {h} 2185n {h} 2185.2n 0 2275n 0
+ 2275.2n {h} 2405n {h} 2405.2n 0 2650n 0 2650.2n {h} 2780n {h} 2780.2n 0 3025n 0
+ 3025.2n {h} 3155n {h} 3155.2n 0 3400n 0 3400.2n {h} 3530n {h} 3530.2n 0 3775n 0
+ 3775.2n {h} 3905n {h} 3905.2n 0 4150n 0 4150.2n {h} 4280n {h} 4280.2n 0)
Rref ref_s ref 50
Vref_b ref_b_s 0 pwl(0n 0 2006n 0 2007n {h} 2128.9n {h} 2129.1n 0 2184.9n 0 2185.1n {h}
+ 2274.9n {h} 2275.1n 0 2404.9n 0 2405.1n {h} 2649.9n {h} 2650.1n 0 2779.9n 0 2780.1n {h}
+ 3024.9n {h} 3025.1n 0 3154.9n 0 3155.1n {h} 3399.9n {h} 3400.1n 0 3529.9n 0 3530.1n {h}
+ 3774.9n {h} 3775.1n 0 3904.9n 0 3905.1n {h} 4149.9n {h} 4150.1n 0 4279.9n 0 4280.1n {h})
Rref_b ref_b_s ref_b 50
Vdp1 dp1_s 0 pwl(0n 0 2070n 0 2070.2n {h} 2125n {h} 2125.2n 0 2445n 0 2445.2n {h}
+ 2500n {h} 2500.2n 0 3195n 0 3195.2n {h} 3250n {h} 3250.2n 0 3945n 0 3945.2n {h}
+ 4000n {h} 4000.2n 0 4570n 0 4570.2n {h} 4625n {h} 4625.2n 0 5070n 0 5070.2n {h}
+ 5125n {h} 5125.2n 0)
Rdp1 dp1_s dp1 50
Vdp1_b dp1_b_s 0 pwl(0n {h} 2069.9n {h} 2070.1n 0 2124.9n 0 2125.1n {h} 2444.9n {h}
+ 2445.1n 0 2499.9n 0 2500.1n {h} 3194.9n {h} 3195.1n 0 3249.9n 0 3250.1n {h} 3944.9n {h}
+ 3945.1n 0 3999.9n 0 4000.1n {h} 4569.9n {h} 4570.1n 0 4624.9n 0 4625.1n {h} 5069.9n {h}
+ 5070.1n 0 5124.9n 0 5125.1n {h})
Rdp1_b dp1_b_s dp1_b 50
Vdm1 dm1_s 0 pwl(0n 0 2195n 0 2195.2n {h} 2250n {h} 2250.2n 0 2820n 0 2820.2n {h}
+ 2875n {h} 2875.2n 0 3570n 0 3570.2n {h} 3625n {h} 3625.2n 0 4320n 0 4320.2n {h}
+ 4375n {h} 4375.2n 0 4820n 0 4820.2n {h} 4875n {h} 4875.2n 0 5320n 0 5320.2n {h}
+ 5375n {h} 5375.2n 0)
Rdm1 dm1_s dm1 50
Vdm1_b dm1_b_s 0 pwl(0n {h} 2194.9n {h} 2195.1n 0 2249.9n 0 2250.1n {h} 2819.9n {h}
+ 2820.1n 0 2874.9n 0 2875.1n {h} 3569.9n {h} 3570.1n 0 3624.9n 0 3625.1n {h} 4319.9n {h}
+ 4320.1n 0 4374.9n 0 4375.1n {h} 4819.9n {h} 4820.1n 0 4874.9n 0 4875.1n {h} 5319.9n {h}
+ 5320.1n 0 5374.9n 0 5375.1n {h})
Rdm1_b dm1_b_s dm1_b 50
Vdp2 dp2_s 0 pwl(0n 0 2945n 0 2945.2n {h} 3000n {h} 3000.2n 0 3695n 0 3695.2n {h}
+ 3750n {h} 3750.2n 0 4445n 0 4445.2n {h} 4500n {h} 4500.2n 0 4945n 0 4945.2n {h}
+ 5000n {h} 5000.2n 0 5445n 0 5445.2n {h} 5500n {h} 5500.2n 0)
Rdp2 dp2_s dp2 50
Vdp2_b dp2_b_s 0 pwl(0n {h} 2944.9n {h} 2945.1n 0 2999.9n 0 3000.1n {h} 3694.9n {h}
+ 3695.1n 0 3749.9n 0 3750.1n {h} 4444.9n {h} 4445.1n 0 4499.9n 0 4500.1n {h} 4944.9n {h}
+ 4945.1n 0 4999.9n 0 5000.1n {h} 5444.9n {h} 5445.1n 0 5499.9n 0 5500.1n {h})
Rdp2_b dp2_b_s dp2_b 50
Vdm2 dm2_s 0 pwl(0n 0 2570n 0 2570.2n {h} 2625n {h} 2625.2n 0 3320n 0 3320.2n {h}
+ 3375n {h} 3375.2n 0 4070n 0 4070.2n {h} 4125n {h} 4125.2n 0 4695n 0 4695.2n {h}
+ 4750n {h} 4750.2n 0 5195n 0 5195.2n {h} 5250n {h} 5250.2n 0)
Rdm2 dm2_s dm2 50
Vdm2_b dm2_b_s 0 pwl(0n {h} 2569.9n {h} 2570.1n 0 2624.9n 0 2625.1n {h} 3319.9n {h}
+ 3320.1n 0 3374.9n 0 3375.1n {h} 4069.9n {h} 4070.1n 0 4124.9n 0 4125.1n {h} 4694.9n {h}
+ 4695.1n 0 4749.9n 0 4750.1n {h} 5194.9n {h} 5195.1n 0 5249.9n 0 5250.1n {h})
Rdm2_b dm2_b_s dm2_b 50
Vrst1 rst1_s 0 pwl(0n 0 2256n 0 2256.2n {h} 2271n {h} 2271.2n 0 2631n 0 2631.2n {h}
+ 2646n {h} 2646.2n 0 3006n 0 3006.2n {h} 3021n {h} 3021.2n 0 3381n 0 3381.2n {h}
+ 3396n {h} 3396.2n 0 3756n 0 3756.2n {h} 3771n {h} 3771.2n 0 4131n 0 4131.2n {h}
+ 4146n {h} 4146.2n 0 4506n 0 4506.2n {h} 4521n {h} 4521.2n 0 4631n 0 4631.2n {h}
+ 4646n {h} 4646.2n 0 4881n 0 4881.2n {h} 4896n {h} 4896.2n 0 5131n 0 5131.2n {h}
+ 5146n {h} 5146.2n 0 5381n 0 5381.2n {h} 5396n {h} 5396.2n 0)
Rrst1 rst1_s rst1 50
Vrst1_b rst1_b_s 0 pwl(0n {h} 2255.9n {h} 2256.1n 0 2270.9n 0 2271.1n {h} 2630.9n {h}
+ 2631.1n 0 2645.9n 0 2646.1n {h} 3005.9n {h} 3006.1n 0 3020.9n 0 3021.1n {h} 3380.9n {h}
+ 3381.1n 0 3395.9n 0 3396.1n {h} 3755.9n {h} 3756.1n 0 3770.9n 0 3771.1n {h} 4130.9n {h}
+ 4131.1n 0 4145.9n 0 4146.1n {h} 4505.9n {h} 4506.1n 0 4520.9n 0 4521.1n {h} 4630.9n {h}
+ 4631.1n 0 4645.9n 0 4646.1n {h} 4880.9n {h} 4881.1n 0 4895.9n 0 4896.1n {h} 5130.9n {h}
+ 5131.1n 0 5145.9n 0 5146.1n {h} 5380.9n {h} 5381.1n 0 5395.9n 0 5396.1n {h})
Rrst1_b rst1_b_s rst1_b 50
Vrst2 rst2_s 0 pwl(0n 0 2256n 0 2256.2n {h} 2271n {h} 2271.2n 0 2631n 0 2631.2n {h}
+ 2646n {h} 2646.2n 0 3006n 0 3006.2n {h} 3021n {h} 3021.2n 0 3381n 0 3381.2n {h}
+ 3396n {h} 3396.2n 0 3756n 0 3756.2n {h} 3771n {h} 3771.2n 0 4131n 0 4131.2n {h}
+ 4146n {h} 4146.2n 0 4506n 0 4506.2n {h} 4521n {h} 4521.2n 0 4756n 0 4756.2n {h}
+ 4771n {h} 4771.2n 0 5006n 0 5006.2n {h} 5021n {h} 5021.2n 0 5256n 0 5256.2n {h}
+ 5271n {h} 5271.2n 0)
Rrst2 rst2_s rst2 50
Vrst2_b rst2_b_s 0 pwl(0n {h} 2255.9n {h} 2256.1n 0 2270.9n 0 2271.1n {h} 2630.9n {h}
+ 2631.1n 0 2645.9n 0 2646.1n {h} 3005.9n {h} 3006.1n 0 3020.9n 0 3021.1n {h} 3380.9n {h}
+ 3381.1n 0 3395.9n 0 3396.1n {h} 3755.9n {h} 3756.1n 0 3770.9n 0 3771.1n {h} 4130.9n {h}
+ 4131.1n 0 4145.9n 0 4146.1n {h} 4505.9n {h} 4506.1n 0 4520.9n 0 4521.1n {h} 4755.9n {h}
+ 4756.1n 0 4770.9n 0 4771.1n {h} 5005.9n {h} 5006.1n 0 5020.9n 0 5021.1n {h} 5255.9n {h}
+ 5256.1n 0 5270.9n 0 5271.1n {h})
Rrst2_b rst2_b_s rst2_b 50
Vshare share_s 0 pwl(0n 0 4525n 0 4525.2n {h} 4562n {h} 4562.2n 0 4650n 0 4650.2n {h}
+ 4687n {h} 4687.2n 0 4775n 0 4775.2n {h} 4812n {h} 4812.2n 0 4900n 0 4900.2n {h}
+ 4937n {h} 4937.2n 0 5025n 0 5025.2n {h} 5062n {h} 5062.2n 0 5150n 0 5150.2n {h}
+ 5187n {h} 5187.2n 0 5275n 0 5275.2n {h} 5312n {h} 5312.2n 0 5400n 0 5400.2n {h}
+ 5437n {h} 5437.2n 0)
Rshare share_s share 50
Vshare_b share_b_s 0 pwl(0n {h} 4524.9n {h} 4525.1n 0 4561.9n 0 4562.1n {h} 4649.9n {h}
+ 4650.1n 0 4686.9n 0 4687.1n {h} 4774.9n {h} 4775.1n 0 4811.9n 0 4812.1n {h} 4899.9n {h}
+ 4900.1n 0 4936.9n 0 4937.1n {h} 5024.9n {h} 5025.1n 0 5061.9n 0 5062.1n {h} 5149.9n {h}
+ 5150.1n 0 5186.9n 0 5187.1n {h} 5274.9n {h} 5275.1n 0 5311.9n 0 5312.1n {h} 5399.9n {h}
+ 5400.1n 0 5436.9n 0 5437.1n {h})
Rshare_b share_b_s share_b 50
Vlo lo_s 0 0
Rlo lo_s lo 50
Rst lo stb 1
* CMFB phases: 8 MHz, non-overlapping (ph1 in the clock's high half)
Vph1 ph1_s 0 pulse(0 {h} 1n 1n 1n 58n 125n)
Rph1 ph1_s ph1 50
Vph2 ph2_s 0 pulse(0 {h} 64n 1n 1n 58n 125n)
Rph2 ph2_s ph2 50

.options reltol=1e-4 klu
.control
save v(xcore.a1) v(xcore.b1) v(xcore.a2) v(xcore.b2) v(outp) v(outn) v(xp) v(xn)
tran 0.2n 5550n 0 0.5n
let c1 = v(xcore.a1) - v(xcore.b1)
let vo = v(outp) - v(outn)
* --- 1. charge left: the 1 V DUMP, the +V one (cycle 2), the 0 V one (cycle 14)
meas tran s1v find c1 at=2068n
meas tran e1v find c1 at=2124.5n
meas tran s31 find c1 at=2443n
meas tran e31 find c1 at=2499.5n
meas tran zl find c1 at=3999.5n
let left_1v_pct = (e1v - zl)/s1v*100
let left_31mv_pct = (e31 - zl)/s31*100
let left_diff_pct = abs(left_1v_pct - left_31mv_pct)
let zero_uv = zl*1e6
echo "left_1v_pct = $&left_1v_pct"
echo "left_31mv_pct = $&left_31mv_pct"
echo "left_diff_pct = $&left_diff_pct"
echo "zero_uv = $&zero_uv"
let dvp = deriv(v(outp))
let dvn = deriv(v(outn))
meas tran srp min dvp from=2070n to=2110n
meas tran srn max dvn from=2070n to=2110n
let slew = -srp
if srn < slew
  let slew = srn
end
let slew_vus = slew/1e6
echo "slew_vus = $&slew_vus"
* --- 2. vo 40 ns into cycles 0 to 27 and at the end of each DUMP of cycles 0 to 26
let vs = vector(28)
let ve = vector(27)
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
  let tb = 2165n + 125n*$j
  meas tran vs_$j find vo at=$&tb > /dev/null
  let vs[$j] = vs_$j
end
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26
  let te = 2249.5n + 125n*$j
  meas tran ve_$j find vo at=$&te > /dev/null
  let ve[$j] = ve_$j
end
* each DUMP's output step after it opens, and at its end (before it opens), uV
let dv = (vs[1,27] - vs[0,26])*1e6
let dve = (ve - vs[0,26])*1e6
* the cycles of each set's dump at +V, -V and 0 V: dp1 2 8 14, dm1 5 11 17, dp2 6 12 18,
* dm2 3 9 15
let a = dv[2]
let b = dv[8]
let c = dv[14]
echo "dvo_dp1_p_uv = $&a"
echo "dvo_dp1_m_uv = $&b"
echo "dvo_dp1_0_uv = $&c"
let a = dv[5]
let b = dv[11]
let c = dv[17]
echo "dvo_dm1_p_uv = $&a"
echo "dvo_dm1_m_uv = $&b"
echo "dvo_dm1_0_uv = $&c"
let a = dv[6]
let b = dv[12]
let c = dv[18]
echo "dvo_dp2_p_uv = $&a"
echo "dvo_dp2_m_uv = $&b"
echo "dvo_dp2_0_uv = $&c"
let a = dv[3]
let b = dv[9]
let c = dv[15]
echo "dvo_dm2_p_uv = $&a"
echo "dvo_dm2_m_uv = $&b"
echo "dvo_dm2_0_uv = $&c"
* per cap K: its dp and dm cycles
let e = vector(4)
let sdp = dv[2] + dv[8]
let sdm = dv[5] + dv[11]
let e0z = (dv[14] + dv[17])/2
let e1z = (dv[14] - dv[17])/2
let e0v = (sdp + sdm)/4
let e1v = (sdp - sdm)/4
let e1e = (dve[14] - dve[17])/2
echo "e0_c1_0_uv = $&e0z"
echo "e1_c1_0_uv = $&e1z"
echo "e0_c1_v_uv = $&e0v"
echo "e1_c1_v_uv = $&e1v"
echo "e1_end_c1_uv = $&e1e"
let e[0] = abs(2*e1z)
let e[1] = abs(2*e1v)
let sdp = dv[6] + dv[12]
let sdm = dv[3] + dv[9]
let e0z = (dv[18] + dv[15])/2
let e1z = (dv[18] - dv[15])/2
let e0v = (sdp + sdm)/4
let e1v = (sdp - sdm)/4
let e1e = (dve[18] - dve[15])/2
echo "e0_c2_0_uv = $&e0z"
echo "e1_c2_0_uv = $&e1z"
echo "e0_c2_v_uv = $&e0v"
echo "e1_c2_v_uv = $&e1v"
echo "e1_end_c2_uv = $&e1e"
let e[2] = abs(2*e1z)
let e[3] = abs(2*e1v)
* converter-like: 23 dp1, 24 dm2, 25 dm1, 26 dp2
let q1 = dv[23] - dv[25]
let q2 = dv[26] - dv[24]
echo "dpdm_seq_c1_uv = $&q1"
echo "dpdm_seq_c2_uv = $&q2"
let dpdm = max(vecmax(e), max(abs(q1), abs(q2)))
echo "dpdm_uv = $&dpdm"
* --- 3. common modes, mV from vcm
let cma = 500*(v(xcore.a1) + v(xcore.b1)) - 900
let cmb = 500*(v(xcore.a2) + v(xcore.b2)) - 900
let cmx = 500*(v(xp) + v(xn)) - 900
meas tran cm_r1 find cma at=2060n > /dev/null
meas tran cm_r2 find cmb at=2060n > /dev/null
meas tran cm_rst2 find cmb at=5274n > /dev/null
meas tran cm_rst1 find cma at=5399n > /dev/null
meas tran cm_sh1 find cma at=5441n > /dev/null
meas tran cm_sh2 find cmb at=5441n > /dev/null
meas tran cm_d1 find cma at=5378n > /dev/null
meas tran cm_d2 find cmb at=5503n > /dev/null
meas tran cm_x0 find cmx at=5441n > /dev/null
meas tran cm_x1 find cmx at=5499.5n > /dev/null
let cm_ref = (cm_r1 + cm_r2)/2
echo "cm_ref_mv = $&cm_ref"
echo "cm_c1_rst_mv = $&cm_rst1"
echo "cm_c2_rst_mv = $&cm_rst2"
echo "cm_c1_share_mv = $&cm_sh1"
echo "cm_c2_share_mv = $&cm_sh2"
echo "cm_c1_dump_mv = $&cm_d1"
echo "cm_c2_dump_mv = $&cm_d2"
echo "cm_x_mv = $&cm_x0"
echo "cm_x_end_mv = $&cm_x1"
.endc
.end
