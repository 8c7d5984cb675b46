* sample: the difference that SMP leaves across Ci+ and Ci-, on the extracted core alone
*
* Method.
* - The extracted core (its MIM, switches and wiring capacitance) with an ideal OTA in
*   place of the transistor one: a current 1 mS*(xp - xn) into each output (1 pF to
*   ground, 1e8 ohm to vcm: DC gain 1e5, a single pole, crossover near 16 MHz with Ci in
*   feedback). Until azg falls its outputs are held at vcm by switches (1 ohm): in the
*   converter the OTA auto-zeroes then with its gates on vcm, not on the summing nodes,
*   and the previous residue is near 0. Inputs through 100 ohm a side, vcm and the
*   references through 50 ohm; every drive line from a source through 50 ohm with 1 ns
*   edges (smp_in and ref: through the clock generator's own drivers, below), in the
*   converter's order (spice/clkgen.spice, the core's header; gaps as
*   clkgen_tb printed them at tt):
*     0 ns      fb closed (outer plates on outp/outn at vcm), rst1/rst2 closed, smp_cm
*               closed (the summing nodes at vcm for the operating point)
*     5 ns      smp_cm opens (the summing nodes float as between conversions)
*     10 ns     rst1, rst2 open
*     20 ns     fb opens: SMP starts
*     22 ns     smp_cm closes (summing plates on vcm), 3.2 ns later smp_in and ref
*               (outer plates track the inputs, C1 and C2 charge to refp - refn)
*     145.3 ns  azg falls (the OTA's outputs are released while smp_cm still holds the
*               summing nodes at vcm; in the converter the main gates rejoin them here)
*     149.1 ns  smp_cm opens (bottom-plate sampling: the charge on the summing nodes is
*               fixed from here), 3.3 ns after azg (pad 3 of clkgen, azg_cm_ns 3.3)
*     153.4 ns  smp_in and ref open, 3.3 ns after smp_cm is fully open (pad 2 of clkgen,
*               cm_smpin_ns 3.34)
*     157.8 ns  fb closes, 3.4 ns after smp_in is open (smpin_fb_ns 3.38 at tt): FLIP
*     300 ns    read (the loop's tau is about 10 ns; reads at 170 to 299 ns agreed within
*               1 uV at tt)
*   The smp_in window is 128.9 ns between half-supply crossings: SMP spans the low half
*   of cycle 12 and the high half of cycle 0 (125 ns) less the non-overlap at its start
*   and plus the longer chain at its end; clkgen_tb printed smp_ns = 128.89 at tt.
* - Why FLIP is in the run: once smp_cm is open, the summing nodes' charge is what the
*   conversion carries, but the voltage across Ci still moves with the outer plates.
*   When smp_in opens, its injection (the PMOS's on the high input, the NMOS's on the low
*   one) moves op and on by tens of mV in opposite directions, and the summing nodes
*   follow through Ci less their parasitics: read before FLIP, (op - xn) - (on - xp)
*   carried about 1.5 mV of that at vin = 0.5 V (first run at tt), which the OTA takes
*   back when it pulls the summing nodes together. After FLIP the difference is the
*   integrator's starting output.
* - Read at 300 ns: vs = (op - xn) - (on - xp), ideally vin. One run for each
*   vin = vinp - vinn (inputs at vcm +/- vin/2): -0.93, -0.5, -0.25, 0.25, 0.5, 0.91 V
*   (the convert deck's range). Printed as samp_vin and samp_vs pairs, 11 digits.
* - C1 and C2 charge to refp - refn through REF in the same run; what each holds once REF
*   has opened (a1 - b1 and a2 - b2 at 300 ns, with the REF switches' injection) is
*   printed as samp_vref1 and samp_vref2: the reference that every step scales.
* - reltol 1e-5: the slope is read to about 1e-5 (a 12-bit gain error is 2.4e-4); 1e-6
*   moved vs by 0.3 uV at 0.5 V.
* - Seen while writing this deck (tt): the ideal OTA as a controlled voltage source
*   (gain 5e4, no pole) stalled the transient at FLIP (timestep too small); one that
*   integrated through SMP (never held) drifted to 0.56 and 1.26 V before FLIP and left vs
*   51 uV lower at 0.5 V; held until azg falls, it gives the vs of one that starts only
*   after fb closes (within 1 uV). A behavioural source gated by a 0/1 line took 18 s a
*   run against 1 s for these linear sources and switches.
.param vin=0.25
Vdda vdda 0 {vdd}
Vrefp refp_s 0 1.4
Rrefp refp_s refp 50
Vrefn refn_s 0 0.4
Rrefn refn_s refn 50
Vvcm vcm_s 0 0.9
Rvcm vcm_s vcm 50
Vinp vinp_s 0 {0.9+vin/2}
Rinp vinp_s vinp 100
Vinn vinn_s 0 {0.9-vin/2}
Rinn vinn_s vinn 100
* the ideal OTA: 1 mS into 1 pF a side, 1e8 ohm to vcm (DC gain 1e5); its outputs held
* at vcm by switches until azg falls
Vocm ocm 0 0.9
Gop 0 outp xp xn 1m
Gon outn 0 xp xn 1m
Vazg azgc 0 pwl(0 1 145.3n 1 146.3n 0)
Shp outp ocm azgc 0 shold
Shn outn ocm azgc 0 shold
.model shold sw vt=0.5 vh=0 ron=1 roff=1e12
Rop outp ocm 1e8
Ron outn ocm 1e8
Cop outp 0 1p
Con outn 0 1p

Xcore vdda 0 vinp vinn refp refn vcm xp xn outp outn
+ smp_in smp_in_b smp_cm smp_cm_b ref ref_b fb fb_b rst1 rst1_b rst2 rst2_b
+ share share_b dp1 dp1_b dm1 dm1_b dp2 dp2_b dm2 dm2_b capcore

* ---- drives, 50 ohm, 1 ns edges (smp_in and ref below)
.param h={vdd}
Vfb fb_s 0 pwl(0 {h} 20n {h} 21n 0 157.8n 0 158.8n {h})
Rfb fb_s fb 50
Vfbb fb_bs 0 pwl(0 0 20n 0 21n {h} 157.8n {h} 158.8n 0)
Rfbb fb_bs fb_b 50
Vrst rst_s 0 pwl(0 {h} 10n {h} 11n 0)
Rrst1 rst_s rst1 50
Rrst2 rst_s rst2 50
Vrstb rst_bs 0 pwl(0 0 10n 0 11n {h})
Rrst1b rst_bs rst1_b 50
Rrst2b rst_bs rst2_b 50
Vcm1 smp_cm_s 0 pwl(0 {h} 5n {h} 6n 0 22n 0 23n {h} 149.1n {h} 150.1n 0)
Rcm1 smp_cm_s smp_cm 50
Vcm2 smp_cm_bs 0 pwl(0 0 5n 0 6n {h} 22n {h} 23n 0 149.1n 0 150.1n {h})
Rcm2 smp_cm_bs smp_cm_b 50
* smp_in, smp_in_b, ref and ref_b: the clock generator's own pad 2 and drivers (the
* sizes of spice/clkgen.spice: XRs2, XCs2, Xds2, Xsib, Xsii, Xrfb, Xrfi and their 10 fF
* wire loads), from steps at s2in, where its a31oi turns: what smp_in's and REF's opening
* leaves follows the edges of the lines and their complements (model/decks/flip.sp)
Vs2in s2in 0 pwl(0 {h} 22n {h} 22.1n 0 150.6n 0 150.7n {h})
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
* SHARE and DUMP stay open
Vlo lo_s 0 0
Rlo lo_s lo 50
Vhi hi_s 0 {h}
Rhi hi_s hi 50
Rsh lo share 1
Rshb hi share_b 1
Rdp1 lo dp1 1
Rdp1b hi dp1_b 1
Rdm1 lo dm1 1
Rdm1b hi dm1_b 1
Rdp2 lo dp2 1
Rdp2b hi dp2_b 1
Rdm2 lo dm2 1
Rdm2b hi dm2_b 1

.options reltol=1e-5 klu
.control
save v(xcore.op) v(xcore.on) v(xp) v(xn) v(xcore.a1) v(xcore.b1) v(xcore.a2) v(xcore.b2)
foreach v -0.93 -0.5 -0.25 0.25 0.5 0.91
  alterparam vin=$v
  reset
  tran 0.1n 300n 0 0.5n
  let d = v(xcore.op) - v(xn) - v(xcore.on) + v(xp)
  let n = length(d)
  let samp_vin = $v
  let samp_vs = d[n-1]
  let vr1 = v(xcore.a1) - v(xcore.b1)
  let vr2 = v(xcore.a2) - v(xcore.b2)
  let samp_vref1 = vr1[n-1]
  let samp_vref2 = vr2[n-1]
  print samp_vin
  print samp_vs
  print samp_vref1
  print samp_vref2
  destroy all
end
.endc
.end
