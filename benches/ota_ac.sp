* ota_ac: OTA gain, loop margins in DUMP, hold and auto-zero, CM loop margin, gm1
*
* Method.
* - Nodes with no DC path in the converter get one here only for the operating point,
*   through 1e15 H inductors that are open at every frequency read (>= 10 Hz): the
*   auxiliary (auto-zero) gates go to the opposite output (the state AZ leaves them in);
*   the summing nodes and the floating DAC plates go to vcm (what SMP leaves them at); the
*   SC CMFB node cmfb goes to cmset = Vocm + vbref - vcm, the steady state of the refresh
*   caps. ngspice flattens an instance's nodes to xN.ap, xN.xota.cmfb; top-level elements
*   reach them by those names.
* - Loop gain by Tian's double injection (voltage in series, then current into the
*   node; T = (Tv*Ti - 1)/(Tv + Ti + 2)), applied differentially (antisymmetric on the
*   two halves, so only the DM loop is excited) or in common mode for the CMFB loop.
*   DUMP and hold: az = azg = 0, break between each of the core's summing nodes and the
*   OTA's input pin.
*   AZ: azg = 1 (main gates on vcm); the OTA's own AZ switches are held open (az = 0, so
*   the storage switches are closed, as in the slow part of the auto-zero) and the loop
*   is closed by a bench copy of the same transmission gate from each output to the
*   opposite aux gate, broken at that gate (the open switches' capacitance is counted
*   twice: pessimistic).
*   CMFB: ph1 = 1 (refresh caps on vcm and vbref); the loop is broken between the
*   sense caps and the bottom-source gates: a negative capacitor equal to Cs (read from
*   the kit model at run time) cancels each internal Cs, an equal positive one is
*   placed from the output to the break node.
* - Loads. DUMP, hold and CM as the converter places the OTA (subcircuit placed below):
*   the bias block's ib_ota, the drawn core's extracted netlist with its switches in the
*   phase's state (fb on: each Ci reaches its output through the core's fb gate), the
*   comparator (strobe low) with its bias, the top's 30 fF of wire (estimate) on each
*   output. The CM loop is taken in hold, the lightest CM load. In AZ the core holds the
*   summing nodes at vcm through ~1 kohm (its smp_cm switch) and Ci's outer plates are on
*   the inputs (fb off), so only the comparator loads the outputs: there, and for the
*   gain, 265 fF a side for a differential input (.ac of spice/comparator.spice at tt)
*   with the 30 fF of wire: 295 fF; 0.5 pF of switch and wire parasitic on each summing
*   node (estimate).

* ---- supplies and references
Vdd vdda 0 {vdd}
Vddg vddg 0 {vdd}
Vcm vcm0 0 0.9
Vpd pd0 0 0
Rpd pd0 pd 50
Vph1 ph10 0 {vdd}
Rph1 ph10 ph1 50
Vph2 ph20 0 0
Rph2 ph20 ph2 50
Vazl az00 0 0
Razl az00 azl 50
Vazh az10 0 {vdd}
Razh az10 azh 50

* ---- gain: open loop, inputs driven +/-0.5 (AC) from vcm, aux gates held (DC) at the
* opposite output; outputs at vcm
Iibg vddg ibg 10u
Rcmg vcm0 cmg 50
Vig sgp cmg dc 0 ac 0.5
Eig sgn cmg sgp cmg -1
Xg vddg 0 pd ibg sgp sgn gop gon cmg azl azl ph1 ph2 ota
Lg1 xg.ap gon 1e15
Lg2 xg.an gop 1e15
Ecg csg 0 vol='0.5*(v(gop)+v(gon))+v(xg.vbref)-v(cmg)'
Lcg csg xg.cmfb 1e15
Cg1 gop 0 295f
Cg2 gon 0 295f

* ---- gain at swing: the DC paths carry 0.3 V so the outputs sit at vcm +/- 0.3 V
Iibw vdda ibw 10u
Rcmw vcm0 cmw 50
Viw swp cmw dc 0 ac 0.5
Eiw swn cmw swp cmw -1
Xw vdda 0 pd ibw swp swn wop won cmw azl azl ph1 ph2 ota
Vw1 gw1 won 0.3
Lw1 xw.ap gw1 1e15
Vw2 gw2 wop -0.3
Lw2 xw.an gw2 1e15
Ecw csw 0 vol='0.5*(v(wop)+v(won))+v(xw.vbref)-v(cmw)'
Lcw csw xw.cmfb 1e15
Cw1 wop 0 295f
Cw2 won 0 295f

* ---- DUMP and hold as the converter places the OTA (spice/adc.spice): the bias block's
* ib_ota, the drawn core's extracted netlist with its switches held in the phase's state,
* the comparator (strobe low) with its bias, the top's 30 fF of wire on each output, vcm
* through 50 ohm, the inputs at vcm through the source's 100 ohm. Each Ci reaches its OTA
* output through the core's fb gate. sp/sn are the core's summing nodes, ip/in
* the OTA's input pins; the bench breaks the loop between them.
.subckt placed vdda pd ip in sp sn op on vcm dp dpb
Vrp refp0 0 1.4
Rrp refp0 refp 50
Vrn refn0 0 0.4
Rrn refn0 refn 50
Rvi vcm vin 100
* core, OTA, comparator, bias in the converter's order; switches: fb on, dp1 as given,
* smp_in, smp_cm, ref, rst1, rst2, share, dm1, dp2, dm2 off
Xcore vdda 0 vin vin refp refn vcm sp sn op on 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda
+ dp dpb 0 vdda 0 vdda 0 vdda capcore
Xota vdda 0 pd ib_ota ip in op on vcm 0 0 vdda 0 ota
Xcmp vdda 0 pd ib_cmp op on 0 q qb comparator
Xbias vdda 0 pd ib_ota ib_cmp bias
Cwp op 0 30f
Cwn on 0 30f
* DC only (1e15 H): the summing nodes at vcm, the floating DAC plates at vcm, the aux gates
* at the opposite outputs (as AZ leaves them), the CMFB node at the refresh caps' steady
* state
L1 sp vcm 1e15
L2 sn vcm 1e15
La1 xcore.a1 vcm 1e15
La2 xcore.a2 vcm 1e15
Lb1 xcore.b1 vcm 1e15
Lb2 xcore.b2 vcm 1e15
L3 xota.ap on 1e15
L4 xota.an op 1e15
Ecm cms 0 vol='0.5*(v(op)+v(on))+v(xota.vbref)-v(vcm)'
Lcm cms xota.cmfb 1e15
.ends placed

* DUMP: C1 across the summing nodes through its dp1 gates (a1 to sn, b1 to sp)
Rcmd vcm0 cmd 50
Xd vdda pd dip din dsp dsn dop don cmd vdda 0 placed
* injection: dip = dsp + vt, din = dsn - vt; current into dip, out of din
Vtd1 dip dsp dc 0 ac 0
Vtd2 dsn din dc 0 ac 0
Itd1 0 dip dc 0 ac 0
Itd2 din 0 dc 0 ac 0

* hold: all DAC plates off the summing nodes
Rcmh vcm0 cmh 50
Xh vdda pd hip hin hsp hsn hop hon cmh 0 vdda placed
Vth1 hip hsp dc 0 ac 0
Vth2 hsn hin dc 0 ac 0
Ith1 0 hip dc 0 ac 0
Ith2 hin 0 dc 0 ac 0

* ---- AZ: main gates on vcm, internal AZ switches open, bench copies close the loop
Iiba vdda iba 10u
Rcma vcm0 cma 50
Xa vdda 0 pd iba aip ain aop aon cma azl azh ph1 ph2 ota
Rsa1 aip cma 1k
Rsa2 ain cma 1k
Cpa1 aip 0 0.5p
Cpa2 ain 0 0.5p
Cla1 aop 0 295f
Cla2 aon 0 295f
Xsa1n ara azh aon 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsa1p ara azl aon vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsa2n arb azh aop 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsa2p arb azl aop vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Eca csa 0 vol='0.5*(v(aop)+v(aon))+v(xa.vbref)-v(cma)'
Lca csa xa.cmfb 1e15
* break at the aux gates: xa.ap = ara + vt, xa.an = arb - vt
Vta1 xa.ap ara dc 0 ac 0
Vta2 arb xa.an dc 0 ac 0
Ita1 0 xa.ap dc 0 ac 0
Ita2 xa.an 0 dc 0 ac 0

* ---- CMFB loop, in hold as placed (above)
Rcmc vcm0 cmc 50
Xc vdda pd cip cin csp csn cop con cmc 0 vdda placed
Vc1 cip csp 0
Vc2 cin csn 0
* move the sense caps outside the block: -Cs cancels each, +Cs goes to the break node
Cneg1 cop xc.xota.cmfb -1p
Cneg2 con xc.xota.cmfb -1p
Cpos1 cop crt 1p
Cpos2 con crt 1p
Vtc xc.xota.cmfb crt dc 0 ac 0
Itc 0 xc.xota.cmfb dc 0 ac 0

* ---- gm1: ib from the bias block at the corner, outputs held at vcm by sources whose
* currents are read; aux gates held (DC) at vcm, CMFB node at vbref
Vddb vddb 0 {vdd}
Xbias vddb 0 pd ibm ibc2 bias
XMdc ibc2 ibc2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vibm ibm ibmx 0
Rcmm vcm0 cmm 50
Vim smp cmm dc 0 ac 0.5
Eim smn cmm smp cmm -1
Xm vdda 0 pd ibmx smp smn mop mon cmm azl azl ph1 ph2 ota
Vmo1 mop cmm 0
Vmo2 mon cmm 0
Lm1 xm.ap cmm 1e15
Lm2 xm.an cmm 1e15
Lcm xm.vbref xm.cmfb 1e15

.save v(gop) v(gon) v(sgp) v(sgn) v(wop) v(won) v(swp) v(swn)
+ v(dsp) v(dip) v(hsp) v(hip) v(ara) v(xa.ap) v(crt) v(xc.xota.cmfb)
+ i(vtd1) i(vth1) i(vta1) i(vtc) i(vddg) i(vmo1) i(vmo2) i(vibm) v(smp) v(smn)

.control
* the sense cap of the block, as the kit model computes it
op
let cs = @c.xc.xota.xcsp.c1[capacitance]
let ncs = -cs
alter @cneg1[capacitance] = $&ncs
alter @cneg2[capacitance] = $&ncs
alter @cpos1[capacitance] = $&cs
alter @cpos2[capacitance] = $&cs
let idd_ma = -1000*i(vddg)
let ib_ua = 1e6*i(vibm)
echo "idd_ma = $&idd_ma"
echo "ib_ua = $&ib_ua"
* run 1: voltage injection
alter vtd1 acmag = 1
alter vtd2 acmag = 1
alter vth1 acmag = 1
alter vth2 acmag = 1
alter vta1 acmag = 1
alter vta2 acmag = 1
alter vtc acmag = 1
ac dec 40 10 10g
let gdb = db((v(gop)-v(gon))/(v(sgp)-v(sgn)))
let gwdb = db((v(wop)-v(won))/(v(swp)-v(swn)))
let gmv = abs((i(vmo1)-i(vmo2))/(v(smp)-v(smn)))*1000
meas ac gain_db find gdb at=10
meas ac gain_swing_db find gwdb at=10
meas ac gm1_ms find gmv at=1e4
let tvd = -v(dsp)/v(dip)
let tvh = -v(hsp)/v(hip)
let tva = -v(ara)/v(xa.ap)
let tvc = -v(crt)/v(xc.xota.cmfb)
* run 2: current injection
alter vtd1 acmag = 0
alter vtd2 acmag = 0
alter vth1 acmag = 0
alter vth2 acmag = 0
alter vta1 acmag = 0
alter vta2 acmag = 0
alter vtc acmag = 0
alter itd1 acmag = 1
alter itd2 acmag = 1
alter ith1 acmag = 1
alter ith2 acmag = 1
alter ita1 acmag = 1
alter ita2 acmag = 1
alter itc acmag = 1
ac dec 40 10 10g
* currents leaving the injected node: i_d into the driver side (through Vt), i_l = 1 - i_d
let tid = i(vtd1)/(1-i(vtd1))
let tih = i(vth1)/(1-i(vth1))
let tia = i(vta1)/(1-i(vta1))
let tic = i(vtc)/(1-i(vtc))
let td = (ac1.tvd*tid-1)/(ac1.tvd+tid+2)
let th = (ac1.tvh*tih-1)/(ac1.tvh+tih+2)
let ta = (ac1.tva*tia-1)/(ac1.tva+tia+2)
let tc = (ac1.tvc*tic-1)/(ac1.tvc+tic+2)
let td_db = db(td)
let th_db = db(th)
let ta_db = db(ta)
let tc_db = db(tc)
let td_ph = 180/pi*cph(td)
let th_ph = 180/pi*cph(th)
let ta_ph = 180/pi*cph(ta)
let tc_ph = 180/pi*cph(tc)
meas ac t0_dump_db find td_db at=1e3
meas ac t0_hold_db find th_db at=1e3
meas ac t0_az_db find ta_db at=1e3
meas ac t0_cm_db find tc_db at=1e3
meas ac fd when td_db=0 fall=last
meas ac fh when th_db=0 fall=last
meas ac fa when ta_db=0 fall=last
meas ac fc when tc_db=0 fall=last
meas ac phd find td_ph at=fd
meas ac phh find th_ph at=fh
meas ac pha find ta_ph at=fa
meas ac phc find tc_ph at=fc
let pm_dump_deg = 180+phd
let pm_hold_deg = 180+phh
let pm_az_deg = 180+pha
let cm_pm_deg = 180+phc
* a phase read past -180 deg wraps to +180: bring each margin into (-180, 180]
if pm_dump_deg > 180
  let pm_dump_deg = pm_dump_deg - 360
end
if pm_hold_deg > 180
  let pm_hold_deg = pm_hold_deg - 360
end
if pm_az_deg > 180
  let pm_az_deg = pm_az_deg - 360
end
if cm_pm_deg > 180
  let cm_pm_deg = cm_pm_deg - 360
end
let pm_deg = pm_dump_deg
if pm_hold_deg < pm_deg
  let pm_deg = pm_hold_deg
end
if pm_az_deg < pm_deg
  let pm_deg = pm_az_deg
end
let f_dump_mhz = fd/1e6
let f_hold_mhz = fh/1e6
let f_az_mhz = fa/1e6
let f_cm_mhz = fc/1e6
echo "pm_dump_deg = $&pm_dump_deg"
echo "pm_hold_deg = $&pm_hold_deg"
echo "pm_az_deg = $&pm_az_deg"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "f_dump_mhz = $&f_dump_mhz"
echo "f_hold_mhz = $&f_hold_mhz"
echo "f_az_mhz = $&f_az_mhz"
echo "f_cm_mhz = $&f_cm_mhz"
.endc
.end
