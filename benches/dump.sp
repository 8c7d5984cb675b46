* dump: charge left on the dumped DAC cap at the end of DUMP, for a 1 V and a 31.25 mV step
* The bias, the OTA, the capacitor core and the comparator (strobe held low: its input load)
* as in the converter; the core's and the OTA's drives come from sources through 50 ohm with
* 1 ns edges, in the converter's order. One run charges C1 to the step through REF, samples
* vin = 0, flips and dumps C1 for 55 ns (the shortest DUMP that the clock generator
* guarantees); a second run repeats it with the references at vcm +/- step/2, which puts C1's
* plates where SHARE leaves them for step 6, and a third with no step, which leaves on C1
* only what does not scale with the step (the OTA's residual offset, injection).
* left = ((a1 - b1) at the end of DUMP less that of the third run) over (a1 - b1) before it:
* a linear integrator leaves the same fraction for both steps, and the difference is the
* MSB's weight error against the small steps (slew and incomplete settling of 0.5 V).
* slew_vus: the slower side's fastest output edge in the 1 V DUMP (outp falls, outn rises).
.param vstep=1.0
Vdda vdda 0 {vdd}
Vref_p refp_s 0 {0.9 + vstep/2}
Rrefp refp_s refp 50
Vref_n refn_s 0 {0.9 - vstep/2}
Rrefn refn_s refn 50
Vvcm vcm_s 0 0.9
Rvcm vcm_s vcm 50
* vin = 0: both inputs at vcm through 100 ohm a side
Vin vin_s 0 0.9
Rinp vin_s vinp 100
Rinn vin_s vinn 100

Xbias vdda 0 pdb ib_ota ib_cmp bias
Xota vdda 0 pdo ib_ota xp xn outp outn vcm az azg ph1 ph2 ota
Xcmp vdda 0 pdb ib_cmp outp outn stb q qb comparator
Xcore vdda 0 vinp vinn refp refn vcm xp xn outp outn
+ smp_in smp_in_b smp_cm smp_cm_b ref ref_b fb fb_b rst1 rst1_b rst2 rst2_b
+ share share_b dp1 dp1_b dm1 dm1_b dp2 dp2_b dm2 dm2_b capcore

* drives: each through 50 ohm with 1 ns edges. The bias starts at 0; the OTA leaves its
* preset at 300 ns and auto-zeroes with its gates at vcm (az, azg) while the core samples
* (smp_in, smp_cm, ref) until 2000 ns; then az opens, azg falls (the main gates back on the
* summing nodes while smp_cm holds them at vcm), smp_cm opens, smp_in/ref open, fb closes
* (FLIP), each 1 ns after the last edge ends; DUMP 1 (dp1: plate a1 to xn, b1 to xp) from
* 2070 to 2125 ns.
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
Vrf1 ref_s 0 pwl(0 {h} 2006n {h} 2007n 0)
Rrf1 ref_s ref 50
Vrf2 ref_bs 0 pwl(0 0 2006n 0 2007n {h})
Rrf2 ref_bs ref_b 50
Vfb1 fb_s 0 pwl(0 0 2009n 0 2010n {h})
Rfb1 fb_s fb 50
Vfb2 fb_bs 0 pwl(0 {h} 2009n {h} 2010n 0)
Rfb2 fb_bs fb_b 50
Vdp1 dp1_s 0 pwl(0 0 2070n 0 2071n {h} 2125n {h} 2126n 0)
Rdp1 dp1_s dp1 50
Vdp1b dp1_bs 0 pwl(0 {h} 2070n {h} 2071n 0 2125n 0 2126n {h})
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
save v(xcore.a1) v(xcore.b1) v(outp) v(outn)
alterparam vstep=0
reset
tran 0.2n 2130n 0 0.5n
meas tran z0 find v(xcore.a1) at=2124.5n
meas tran z1 find v(xcore.b1) at=2124.5n
* each tran makes a new plot, where vectors of the last are not seen: carry zl as a variable
let zl = z0 - z1
set zlv = "$&zl"
alterparam vstep=1.0
reset
tran 0.2n 2130n 0 0.5n
meas tran s0 find v(xcore.a1) at=2068n
meas tran s1 find v(xcore.b1) at=2068n
meas tran e0 find v(xcore.a1) at=2124.5n
meas tran e1 find v(xcore.b1) at=2124.5n
let left_big = (e0 - e1 - ($zlv))/(s0 - s1)
set lbv = "$&left_big"
let dvp = deriv(v(outp))
let dvn = deriv(v(outn))
meas tran srp min dvp from=2070n to=2110n
meas tran srn max dvn from=2070n to=2110n
let slew = -srp
if srn < slew
  let slew = srn
end
let slew_vus = slew/1e6
set slv = "$&slew_vus"
alterparam vstep=0.03125
reset
tran 0.2n 2130n 0 0.5n
meas tran t0 find v(xcore.a1) at=2068n
meas tran t1 find v(xcore.b1) at=2068n
meas tran f0 find v(xcore.a1) at=2124.5n
meas tran f1 find v(xcore.b1) at=2124.5n
let left_small = (f0 - f1 - ($zlv))/(t0 - t1)
let left_1v_pct = ($lbv)*100
let left_31mv_pct = left_small*100
let left_diff_pct = abs(($lbv) - left_small)*100
echo "left_1v_pct = $&left_1v_pct"
echo "left_31mv_pct = $&left_31mv_pct"
let zero_uv = ($zlv)*1e6
echo "left_diff_pct = $&left_diff_pct"
echo "zero_uv = $&zero_uv"
echo "slew_vus = $slv"
.endc
.end
