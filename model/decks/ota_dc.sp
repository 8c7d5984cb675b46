* ota_dc: the OTA's DC transfer vo(vx) after auto-zero, for the real-number model
*
* Method.
* - The OTA as in the converter: ib from the bias block at the corner (its ib_cmp into a
*   diode, as in ota_ac), vcm through 50 ohm, the comparator's 265 fF on each output
*   (estimate, as ota_ac), the CMFB clocks at rest (ph1 = 1: refresh caps on vcm and
*   vbref). The SC CMFB node has no DC path: it is set by an E source through 1e15 H to
*   cmset = Vocm + vbref - vcm, the refresh caps' steady state (as ota_ac).
* - 1. Auto-zero: az = azg = 1, as in SMP: main gates on vcm, the OTA's own AZ switches
*   put each aux gate on the opposite output (at DC no current flows through them, so
*   this is the 1e15 H connection of ota_ac). The operating point gives the aux gates'
*   voltages: the stored correction.
* - 2. Hold: az = azg = 0 (main gates on the inputs). The aux gates are held at those
*   voltages by sources (Caux at the end of SMP); their 1e15 ohm links, open in step 1,
*   are set to 1 ohm (against the open AZ switches' off resistance, no error).
* - 3. DC sweep of a target vt from -1.12 to +1.12 V in 20 mV steps (113 points). A unity
*   servo sets the differential input, vx = vt - vo (inputs at vcm +/- vx/2), so
*   vo = vt A/(1 + A) with the OTA's gain A: the points fall evenly in vo however the gain
*   falls at swing, and where the output cannot follow, vx grows and vo shows where the
*   output stops. Each point is a DC solution of the OTA at the vx it prints, whatever
*   the servo did to find it.
* - Printed: az_ap_v, az_an_v (the stored gates), az_vo_v (outp - outn in auto-zero), then
*   for each point ota_vx and ota_vo (V), with print's 11 digits (vx moves by about 3 uV
*   a point in the middle of the range).
* - Time: each point of the sweep takes a gmin-stepped solution (about 0.1 s at tt) under
*   the .spiceinit that signoff's runs use (ngbehavior=hsa); with ngbehavior=std they do
*   not, but the kit's runs here keep hsa. A bounded servo (0.2 tanh(1000 (vt - vo)/0.2))
*   took 54 s for 221 points at tt, this one 20 s; 20 mV steps halve that again.

Vdd vdda 0 {vdd}
Vcm vcm0 0 0.9
Rcm vcm0 vcmi 50
Vpd pd0 0 0
Rpd pd0 pd 50
Vph1 ph10 0 {vdd}
Rph1 ph10 ph1 50
Vph2 ph20 0 0
Rph2 ph20 ph2 50
* az, azg: 1 for step 1, altered to 0 for steps 2 and 3
Vaz az0 0 {vdd}
Raz az0 az 50
Vazg azg0 0 {vdd}
Razg azg0 azg 50

* ---- the converter's order (spice/adc.spice: core, OTA, comparator, bias), so that at a
* mismatch sample the OTA draws the same deviations as in the converter: the core
* first, idle (every port but its wells on ground; it draws, and carries no current). At
* a corner nothing is drawn, and model/params.py leaves the idle part out.
* idle: begin
Xcore vdda 0 0 0 0 0 0 0 0 0 0
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda capcore
* idle: end
* ---- the OTA, loaded by the comparator's preamp (265 fF a side for a differential
* input, an estimate from .ac of spice/comparator.spice at tt; no part of a DC sweep)
Xo vdda 0 pd ib inp inn outp outn vcmi az azg ph1 ph2 ota

* ---- bias block at the corner; ib_cmp into a diode as in the converter's comparator
Xb vdda 0 pd ib ibc bias
XMdc ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cl1 outp 0 265f
Cl2 outn 0 265f
Ecm cs 0 vol='0.5*(v(outp)+v(outn))+v(xo.vbref)-v(vcmi)'
Lcm cs xo.cmfb 1e15

* ---- the stored correction: sources on the aux gates, linked through 1e15 ohm (open)
* in step 1 and 1 ohm in steps 2 and 3
Vhp hp 0 0.9
Rhp hp xo.ap 1e15
Vhn hn 0 0.9
Rhn hn xo.an 1e15

* ---- the servo: vt is the target of vo = outp - outn; vx drives the inputs about vcm
Vt vt 0 0
Evx vx 0 vol='v(vt)-(v(outp)-v(outn))'
Einp inp vcmi vx 0 0.5
Einn inn vcmi vx 0 -0.5

.control
* 1. auto-zero
op
let az_ap_v = v(xo.ap)
let az_an_v = v(xo.an)
let az_vo_v = v(outp)-v(outn)
print az_ap_v
print az_an_v
print az_vo_v
* 2. hold the stored gates, open the AZ switches, main gates to the inputs
alter vhp dc = $&az_ap_v
alter vhn dc = $&az_an_v
alter rhp resistance = 1
alter rhn resistance = 1
alter vaz dc = 0
alter vazg dc = 0
* 3. the sweep
dc vt -1.12 1.12 0.02
let vxs = v(inp)-v(inn)
let vos = v(outp)-v(outn)
let n = length(vos)
let k = 0
while k < n
  let ota_vx = vxs[k]
  let ota_vo = vos[k]
  print ota_vx
  print ota_vo
  let k = k + 1
end
.endc
.end
