* ota_noise: in-band input-referred noise terms of the OTA at the corner (estimates)
*
* Method.
* - A conversion is T = 13 clocks = 1.625 us from one auto-zero to the next. What AZ
*   stores from slow noise the main pair still has when the value is used, so a noise
*   component at f leaves (2 sin(pi f T))^2 of its power; the weight w(f) is that below
*   f = 1/(6 T) (where it reaches 1) and 1 above.
* - AZ residue: .noise of the closed AZ loop (az = azg = 1, the OTA's own switches,
*   summing nodes on vcm through 1 kohm, 295 fF of comparator and wire a side, as ota_ac) at the storage nodes
*   hcp, hcn, differential, weighted by w and integrated: az_rms. The storage is what
*   az's opening freezes: the aux gates sit behind the storage switches, and their own
*   wideband noise (above the switch's corner with Caux) leaves less than 1 % of itself
*   once az opens, since their 0.1 pF then shares with 15 pF (read at the gates, this
*   bench gave 40.1 uV in band at tt in place of 23.5). Referred to the
*   main input by aux_ratio = gm_aux/gm1 (both transconductances read with the outputs
*   held). It recurs at the 11 dumps of a conversion (2C/Ci = 0.5 each: 5.5 times) and is
*   new each conversion: az_inband = 5.5 * aux_ratio * az_rms / sqrt(OSR), OSR = 10.
* - Formula (architecture section 2): e_az^2 = 2 kT/Caux * aux_ratio^2 (the aux caps'
*   kT/C, both sides) + 2 kT gamma_eff/(gm1 tau_a) (the OTA's own noise in the loop's
*   bandwidth, both sides), with gamma_eff from the OTA's input-referred white density
*   (S = 8 kT gamma_eff/gm1, differential, read at 2 MHz) and tau_a from the -3 dB
*   frequency of the closed AZ loop's response at the storage nodes to a current at the
*   outputs; Caux is the storage a side in the difference (the grounded caps and twice
*   the floating ones); az_formula = 5.5 e_az/sqrt(OSR).
* - DUMP: .noise of the summing-node difference in DUMP feedback (Ci 8 pF a side, the
*   2 pF DAC cap, 0.5 pF per node, 295 fF), weighted by w: the dumped cap keeps C times
*   it, an error of 2C/Ci = 0.5 times it at each of 11 dumps, new each time:
*   dump_inband = 0.5 sqrt(11) dump_rms / sqrt(OSR).
* - Thermal at the strobe: .noise of the outputs in hold feedback (Ci only), weighted by
*   w; the output is the residue in input units: thermal_inband = hold_rms / sqrt(OSR).
* - Flicker after AZ: the open-loop input-referred density less its white floor, times
*   (2 sin(pi f T))^2, integrated from 1 Hz to 30 kHz; like the AZ error it acts on all 11
*   dumps: flicker_inband = 5.5 * sqrt(that).
* - Nodes with no DC path get one for the operating point through 1e15 H inductors, open
*   at every frequency read (>= 1 Hz), as in the ac bench; the CMFB node goes to its
*   steady state cmset = Vocm + vbref - vcm. Each OTA's ib comes from a bias block at
*   the corner (10.6 to 13.5 uA over the locked corners), since gm1 and every term follow it.

* ---- load cells: one stacked MIM unit, Ci (16 units), DAC cap (4 units)
.subckt cunit a b
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XC2 a b sky130_fd_pr__cap_mim_m3_2 w=11.2 l=11.2
.ends
.subckt cdac a b
X1 a b cunit
X2 a b cunit
X3 a b cunit
X4 a b cunit
.ends
.subckt cint a b
X1 a b cdac
X2 a b cdac
X3 a b cdac
X4 a b cdac
.ends

* ---- supplies and references
Vdd vdda 0 {vdd}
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
* reads the corner's temperature for kT
Rtk vcm0 0 1meg

* ---- bias blocks: ib_ota and ib_cmp of each feed one OTA
Xb1 vdda 0 pd iba ibm bias
Xb2 vdda 0 pd ibg ibd bias
Xb3 vdda 0 pd ibh ibx bias
XMdx ibx ibx 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- AZ loop closed (az = azg = 1); Iza injects a differential current at the outputs
Rcma vcm0 cma 50
Xa vdda 0 pd iba aip ain aop aon cma azh azh ph1 ph2 ota
Rsa1 aip cma 1k
Rsa2 ain cma 1k
Cpa1 aip 0 0.5p
Cpa2 ain 0 0.5p
Cla1 aop 0 295f
Cla2 aon 0 295f
Eca csa 0 vol='0.5*(v(aop)+v(aon))+v(xa.vbref)-v(cma)'
Lca csa xa.cmfb 1e15
Iza1 0 aop dc 0 ac 0
Iza2 aon 0 dc 0 ac 0

* ---- transconductances: outputs held at vcm, main inputs and aux gates driven
Rcmm vcm0 cmm 50
Vim1 smp cmm dc 0 ac 0
Vim2 smn cmm dc 0 ac 0
Xm vdda 0 pd ibm smp smn mop mon cmm azl azl ph1 ph2 ota
Vmo1 mop cmm 0
Vmo2 mon cmm 0
Vax1 xm.ap cmm dc 0 ac 0
Vax2 xm.an cmm dc 0 ac 0
Lcm xm.vbref xm.cmfb 1e15

* ---- open loop (input-referred density): aux gates held (DC) at the opposite output
Rcmg vcm0 cmg 50
Vig sgp cmg dc 0 ac 0
Eig sgn cmg sgp cmg -1
Xg vdda 0 pd ibg sgp sgn gop gon cmg azl azl ph1 ph2 ota
Lg1 xg.ap gon 1e15
Lg2 xg.an gop 1e15
Ecg csg 0 vol='0.5*(v(gop)+v(gon))+v(xg.vbref)-v(cmg)'
Lcg csg xg.cmfb 1e15
Cg1 gop 0 295f
Cg2 gon 0 295f

* ---- DUMP feedback: Ci outn->sp and outp->sn, DAC cap sp-sn, 0.5 pF per node
Rcmd vcm0 cmd 50
Xd vdda 0 pd ibd dsp dsn dop don cmd azl azl ph1 ph2 ota
XCid1 don dsp cint
XCid2 dop dsn cint
XCdac dsp dsn cdac
Cpd1 dsp 0 0.5p
Cpd2 dsn 0 0.5p
Cld1 dop 0 295f
Cld2 don 0 295f
Ld1 dsp cmd 1e15
Ld2 dsn cmd 1e15
Ld3 xd.ap don 1e15
Ld4 xd.an dop 1e15
Ecd csd 0 vol='0.5*(v(dop)+v(don))+v(xd.vbref)-v(cmd)'
Lcd csd xd.cmfb 1e15

* ---- hold feedback: as DUMP without the DAC cap
Rcmh vcm0 cmh 50
Xh vdda 0 pd ibh hsp hsn hop hon cmh azl azl ph1 ph2 ota
XCih1 hon hsp cint
XCih2 hop hsn cint
Cph1 hsp 0 0.5p
Cph2 hsn 0 0.5p
Clh1 hop 0 295f
Clh2 hon 0 295f
Lh1 hsp cmh 1e15
Lh2 hsn cmh 1e15
Lh3 xh.ap hon 1e15
Lh4 xh.an hop 1e15
Ech csh 0 vol='0.5*(v(hop)+v(hon))+v(xh.vbref)-v(cmh)'
Lch csh xh.cmfb 1e15

.control
op
* scalars cross from plot to plot as variables
* Caux a side in the difference: the grounded caps and twice the floating ones
let caux = @c.xa.xcxp1.c1[capacitance]+@c.xa.xcxp2.c1[capacitance]+2*(@c.xa.xcfa1.c1[capacitance]+@c.xa.xcfa2.c1[capacitance]+@c.xa.xcfb1.c1[capacitance]+@c.xa.xcfb2.c1[capacitance])
let kt = 1.380649e-23*(273.15+@rtk[temp])
set caux = "$&caux"
set kt = "$&kt"
set tconv = 1.625e-6
set osr = 10
* ---- transconductances, open-loop gain and the AZ loop's bandwidth
alter vim1 acmag = 0.5
alter vim2 acmag = 0.5
alter vim2 acphase = 180
alter iza1 acmag = 1
alter iza2 acmag = 1
alter vig acmag = 1
ac dec 20 1 10g
let gmm = abs(i(vmo1)-i(vmo2))
let zaz = abs(v(xa.hcp)-v(xa.hcn))
* differential gain from the differential input 2 vig
let adm = abs(v(gop)-v(gon))/2
meas ac gm1 find gmm at=1e3
meas ac z0 find zaz at=1e3
let zhalf = z0/sqrt(2)
meas ac fa3 when zaz=zhalf fall=1
let tau_a = 1/(2*pi*fa3)
set gm1 = "$&gm1"
set tau_a = "$&tau_a"
alter vim1 acmag = 0
alter vim2 acmag = 0
alter vax1 acmag = 0.5
alter vax2 acmag = 0.5
alter vax2 acphase = 180
ac dec 20 1 10g
let gma = abs(i(vmo1)-i(vmo2))
meas ac gmaux find gma at=1e3
let aux_ratio = gmaux/$gm1
set aux_ratio = "$&aux_ratio"
set gmaux = "$&gmaux"
* ---- open-loop input-referred density (estimate): white floor and flicker after AZ
noise v(gop,gon) vig dec 20 1 10g
setplot previous
let f = real(frequency)
let sin = onoise_spectrum^2/ac1.adm^2
* the white floor at 2 MHz (point 126 of the 20-a-decade grid from 1 Hz)
let sw = sin[126]
let gamma_eff = sw*$gm1/(8*$kt)
set gamma_eff = "$&gamma_eff"
let sfl = sin-sw
let sfl = sfl*(sfl gt 0)
let wcds = (2*sin(pi*f*$tconv))^2
let fl = integ(sfl*wcds*(f le 3e4))
let n = length(fl)
let flicker_inband_uv = 1e6*5.5*sqrt(fl[n-1])
set flicker_inband_uv = "$&flicker_inband_uv"
* ---- AZ loop: noise at the storage nodes, weighted by w (estimate)
noise v(xa.hcp,xa.hcn) vig dec 20 1 10g
setplot previous
let f = real(frequency)
let w = (f ge 1/(6*$tconv)) + (f lt 1/(6*$tconv))*(2*sin(pi*f*$tconv))^2
let s = integ(w*onoise_spectrum^2)
let n = length(s)
let az_rms_uv = 1e6*sqrt(s[n-1])
let az_inband_uv = 5.5*$aux_ratio*az_rms_uv/sqrt($osr)
let eaz2 = 2*$kt/$caux*$aux_ratio^2 + 2*$kt*$gamma_eff/($gm1*$tau_a)
let az_formula_uv = 1e6*5.5*sqrt(eaz2)/sqrt($osr)
set az_rms_uv = "$&az_rms_uv"
set az_inband_uv = "$&az_inband_uv"
set az_formula_uv = "$&az_formula_uv"
* ---- DUMP: noise of the summing-node difference, weighted by w (estimate)
noise v(dsp,dsn) vig dec 20 1 10g
setplot previous
let f = real(frequency)
let w = (f ge 1/(6*$tconv)) + (f lt 1/(6*$tconv))*(2*sin(pi*f*$tconv))^2
let s = integ(w*onoise_spectrum^2)
let n = length(s)
let dump_rms_uv = 1e6*sqrt(s[n-1])
let dump_inband_uv = 0.5*sqrt(11)*dump_rms_uv/sqrt($osr)
set dump_rms_uv = "$&dump_rms_uv"
set dump_inband_uv = "$&dump_inband_uv"
* ---- hold: noise of the outputs at the strobe, weighted by w (estimate)
noise v(hop,hon) vig dec 20 1 10g
setplot previous
let f = real(frequency)
let w = (f ge 1/(6*$tconv)) + (f lt 1/(6*$tconv))*(2*sin(pi*f*$tconv))^2
let s = integ(w*onoise_spectrum^2)
let n = length(s)
let hold_rms_uv = 1e6*sqrt(s[n-1])
let thermal_inband_uv = hold_rms_uv/sqrt($osr)
let gm1_ms = 1000*$gm1
let tau_a_ns = 1e9*$tau_a
let caux_pf = 1e12*$caux
* the outputs' capacitance a side in auto-zero, from the loop's own time constant: with
* the outputs tied to the aux gates, tau_a = (Cout + Caux)/gm_aux (estimate; Cc behind
* Rz, Cs, the 295 fF and the junctions, as the loop sees them near its -3 dB frequency)
let cout_pf = 1e12*($tau_a*$gmaux - $caux)
echo "gm1_ms = $&gm1_ms"
echo "aux_ratio = $aux_ratio"
echo "gamma_eff = $gamma_eff"
echo "tau_a_ns = $&tau_a_ns"
echo "caux_pf = $&caux_pf"
echo "cout_pf = $&cout_pf"
* estimates from .noise (ngspice has no periodic noise):
echo "az_rms_uv = $az_rms_uv"
echo "az_inband_uv = $az_inband_uv"
echo "az_formula_uv = $az_formula_uv"
echo "dump_rms_uv = $dump_rms_uv"
echo "dump_inband_uv = $dump_inband_uv"
echo "hold_rms_uv = $&hold_rms_uv"
echo "thermal_inband_uv = $&thermal_inband_uv"
echo "flicker_inband_uv = $flicker_inband_uv"
.endc
.end
