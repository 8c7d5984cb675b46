* caps: capacitance matrix of the extracted capacitor core's inner nodes
*
* Method.
* - The extracted core (MIM units, switches and the wiring capacitance of the drawn core)
*   with every switch off: each n gate line at 0, each p gate line (_b) at vdd, as clkgen
*   leaves them between phases. Supplies at vdd.
* - Every node of the matrix (a1 b1 a2 b2 xp xn op on) is held by a source at vcm (0.9 V,
*   where the plates share and dump, so the switches' junctions sit at their usual bias);
*   the inner ones (a1 b1 a2 b2 op on) are reached by their flattened names xcore.NAME.
*   Every other port sits on a DC source: AC ground.
* - One AC run at 1 MHz per node: 1 V AC on that node alone. The current that the source
*   of another node j delivers is j*w*C(i,j) (the coupling capacitance, positive); the
*   driven source delivers -j*w*Ctot(i) (everything on node i). 1 MHz: the off switches'
*   channel and junction conductance is negligible against w*C of a few fF there, and the
*   imaginary part alone is read.
* - Printed: cap_I_J, the imaginary part of the current of node j's source over w with
*   node i driven, in farads: C(i,j) for j != i, -Ctot(i) for j = i. The
*   figures (c1, c2, ci_p, ci_m, the plates' and summing nodes' parasitics, alpha) are
*   formed from them by model/params.py. print, not echo: print keeps numdgt's 11 digits,
*   which alpha (a few ppm) needs; echo keeps 6.

Vdd vdda 0 {vdd}
* references and vcm at their converter values; inputs and outputs at vcm
Vrefp refp 0 1.4
Vrefn refn 0 0.4
Vvcm vcm 0 0.9
Vinp vinp 0 0.9
Vinn vinn 0 0.9
Voutp outp 0 0.9
Voutn outn 0 0.9
* gate lines at their off rails
Vsmp_in smp_in 0 0
Vsmp_in_b smp_in_b 0 {vdd}
Vsmp_cm smp_cm 0 0
Vsmp_cm_b smp_cm_b 0 {vdd}
Vref ref 0 0
Vref_b ref_b 0 {vdd}
Vfb fb 0 0
Vfb_b fb_b 0 {vdd}
Vrst1 rst1 0 0
Vrst1_b rst1_b 0 {vdd}
Vrst2 rst2 0 0
Vrst2_b rst2_b 0 {vdd}
Vshare share 0 0
Vshare_b share_b 0 {vdd}
Vdp1 dp1 0 0
Vdp1_b dp1_b 0 {vdd}
Vdm1 dm1 0 0
Vdm1_b dm1_b 0 {vdd}
Vdp2 dp2 0 0
Vdp2_b dp2_b 0 {vdd}
Vdm2 dm2 0 0
Vdm2_b dm2_b 0 {vdd}
Xcore vdda 0 vinp vinn refp refn vcm xp xn outp outn
+ smp_in smp_in_b smp_cm smp_cm_b ref ref_b fb fb_b rst1 rst1_b rst2 rst2_b
+ share share_b dp1 dp1_b dm1 dm1_b dp2 dp2_b dm2 dm2_b capcore
* the matrix's nodes, each on its own source at vcm (the drive of the AC runs)
Vn_a1 xcore.a1 0 dc 0.9 ac 0
Vn_b1 xcore.b1 0 dc 0.9 ac 0
Vn_a2 xcore.a2 0 dc 0.9 ac 0
Vn_b2 xcore.b2 0 dc 0.9 ac 0
Vn_xp xp 0 dc 0.9 ac 0
Vn_xn xn 0 dc 0.9 ac 0
Vn_op xcore.op 0 dc 0.9 ac 0
Vn_on xcore.on 0 dc 0.9 ac 0

.control
set nodes = ( a1 b1 a2 b2 xp xn op on )
let w = 2*pi*1e6
foreach d $nodes
  alter @Vn_{$d}[acmag] = 1
  ac lin 1 1meg 1meg
  foreach m $nodes
    let cap_{$d}_{$m} = imag(i(Vn_{$m}))/w
    print cap_{$d}_{$m}
  end
  alter @Vn_{$d}[acmag] = 0
  destroy all
end
.endc
.end
