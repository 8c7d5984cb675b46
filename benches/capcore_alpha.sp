* capcore_alpha: systematic C1/C2 mismatch of the core, from the charge each cap delivers to held summing nodes
* REF charges both caps to refp - refn; each cap is then dumped alone, direct (dp) and
* crossed (dm), into xp/xn held at vcm through 50 ohm, with fb closed onto outp/outn held
* at vcm, as in a conversion. Q(k) = (Q(dpk) - Q(dmk))/2 of the differential charge
* Q(xn) - Q(xp) over the dump, so charge injection common to both polarities cancels;
* alpha = (Q1 - Q2)/(Q1 + Q2). Prints alpha_ppm (signed), alpha_abs_ppm (the row) and
* q1_pc, q2_pc.
.options reltol=1e-5 abstol=1e-14 method=trap
Vdd vdda 0 {vdd}
* references and vcm through 50 ohm; summing nodes and outputs held at vcm through 50 ohm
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
Vop ops 0 0.9
Rop ops outp 50
Von ons 0 0.9
Ron ons outn 50
Vip vinp 0 0.9
Vin vinn 0 0.9
* REF at the start of every 300 ns slot (on to 100 ns), 1 ns edges
Vref ref 0 PULSE({vdd} 0 100n 1n 1n 198n 300n)
Vref_b ref_b 0 PULSE(0 {vdd} 100n 1n 1n 198n 300n)
* one dump in each slot: dp1, dm1, dp2, dm2, from 110 ns to 211 ns of the slot
Vdp1 dp1 0 PULSE(0 {vdd} 110n 1n 1n 99n 10u)
Vdp1_b dp1_b 0 PULSE({vdd} 0 110n 1n 1n 99n 10u)
Vdm1 dm1 0 PULSE(0 {vdd} 410n 1n 1n 99n 10u)
Vdm1_b dm1_b 0 PULSE({vdd} 0 410n 1n 1n 99n 10u)
Vdp2 dp2 0 PULSE(0 {vdd} 710n 1n 1n 99n 10u)
Vdp2_b dp2_b 0 PULSE({vdd} 0 710n 1n 1n 99n 10u)
Vdm2 dm2 0 PULSE(0 {vdd} 1010n 1n 1n 99n 10u)
Vdm2_b dm2_b 0 PULSE({vdd} 0 1010n 1n 1n 99n 10u)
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
save i(Vxp) i(Vxn)
tran 0.05n 1200n 0 0.5n
* charge out of each holding source over a dump slot, 105 ns to 290 ns of the slot
meas tran qp0 integ i(Vxp) from=105n to=290n
meas tran qn0 integ i(Vxn) from=105n to=290n
meas tran qp1 integ i(Vxp) from=405n to=590n
meas tran qn1 integ i(Vxn) from=405n to=590n
meas tran qp2 integ i(Vxp) from=705n to=890n
meas tran qn2 integ i(Vxn) from=705n to=890n
meas tran qp3 integ i(Vxp) from=1005n to=1190n
meas tran qn3 integ i(Vxn) from=1005n to=1190n
let q1 = ((qp0 - qn0) - (qp1 - qn1))/2
let q2 = ((qp2 - qn2) - (qp3 - qn3))/2
let alpha_ppm = 1e6*(q1 - q2)/(q1 + q2)
let alpha_abs_ppm = abs(alpha_ppm)
let q1_pc = q1*1e12
let q2_pc = q2*1e12
echo "q1_pc = $&q1_pc"
echo "q2_pc = $&q2_pc"
echo "alpha_ppm = $&alpha_ppm"
echo "alpha_abs_ppm = $&alpha_abs_ppm"
.endc
.end
