* ota_wake: the OTA from power-down through its first auto-zero
*
* Method.
* - Wake, as the top sequences it (clock rises at multiples of 125 ns, ph1 in clk high):
*   the bias block is released at 212.5 ns; the OTA's pd stays high 600 ns more (the
*   bias settles within 0.6 us), with az = azg = 1 and ph1/ph2 running at 8 MHz.
*   Through this wait fb holds Ci (8 pF) between each output and its summing plate,
*   which the core keeps at vcm (1 kohm). pd falls at 812.5 ns; the first SMP starts 4
*   clocks later, at the clock's fall (1312.5 ns): fb opens, Ci's outer plate goes to vin
*   (vcm here), and the AZ window ends 115 ns later, in clk high (1427.5 ns). az stays
*   closed after that in this bench, so one run gives both the aux-gate voltage that az
*   would hold at its fall and the settled one, read 10 clocks later at the same phase
*   of the CMFB clocks (2677.5 ns; az_drift_mv is the change over the clock before it,
*   which shows the settled value is settled). Referred to the main input by aux_ratio, the
*   ratio of the aux pair's and the main pair's transconductances, read by .ac on a copy
*   with its outputs held (gm ratios do not depend on the samples' mismatch).
* - Bench switches are kit low-Vt transmission gates (6/0.15 n, 12/0.35 p) driven from
*   the supply through 50 ohm with 1 ns edges.
* - Nodes without a DC path in the converter get one through 1 Gohm for the operating
*   point.

.options klu reltol=1e-4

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
* bench switch: kit low-Vt transmission gate
.subckt tg a b on onb vdd
XN a on b 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends

* ---- supplies, references, clocks
Vdd vdda 0 {vdd}
Vddw vddw 0 {vdd}
Vcm vcm0 0 0.9
Rcm vcm0 vcm 50
Vph1 ph10 0 pulse(0 {vdd} 0 1n 1n 58n 125n)
Rph1 ph10 ph1 50
Vph2 ph20 0 pulse(0 {vdd} 62.5n 1n 1n 58n 125n)
Rph2 ph20 ph2 50
Vlo lo0 0 0
Rlo lo0 lo 50
Vhi hi0 0 {vdd}
Rhi hi0 hi 50

* ---- wake: bias block released at 212.5 ns, the OTA's pd at 812.5 ns
Vpdb pdb0 0 pwl(0 {vdd} 212n {vdd} 213n 0)
Rpdb pdb0 pdb 50
Xbias vdda 0 pdb ibw ibc bias
XMdc ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vibw ibw ibwx 0
Vpdo pdo0 0 pwl(0 {vdd} 812n {vdd} 813n 0)
Rpdo pdo0 pdo 50
Xw vddw 0 pdo ibwx xpw xnw owp own vcm hi hi ph1 ph2 ota
Cow1 owp 0 295f
Cow2 own 0 295f
* fb closed through the wait, open from the first SMP (1312.5 ns); smp_in then puts
* Ci's outer plate on vin (vcm)
Vfb fb0 0 pwl(0 {vdd} 1312n {vdd} 1313n 0)
Rfb fb0 fb 50
Vfbb fbb0 0 pwl(0 0 1312n 0 1313n {vdd})
Rfbb fbb0 fbb 50
Xfb1 own cop fb fbb vdda tg
Xfb2 owp con fb fbb vdda tg
Xsm1 cop vcm fbb fb vdda tg
Xsm2 con vcm fbb fb vdda tg
XCiw1 cop xpw cint
XCiw2 con xnw cint
Rsw1 xpw vcm 1k
Rsw2 xnw vcm 1k
Cpw1 xpw 0 0.5p
Cpw2 xnw 0 0.5p

* ---- gm ratio: a copy with its outputs held at vcm; main inputs and aux gates driven
Iibr vdda ibr 10u
Vim1 rip vcm dc 0 ac 0
Vim2 rin vcm dc 0 ac 0
Xr vdda 0 lo ibr rip rin rop ron vcm lo lo ph1 ph2 ota
Vro1 rop vcm 0
Vro2 ron vcm 0
Vax1 xr.ap vcm dc 0 ac 0
Vax2 xr.an vcm dc 0 ac 0
Rrc xr.vbref xr.cmfb 1g

.save v(xw.ap) v(xw.an) i(vddw) i(vibw) i(vro1) i(vro2)

.control
op
* ---- gm ratio
alter vim1 acmag = 0.5
alter vim2 acmag = 0.5
alter vim2 acphase = 180
ac lin 1 1e3 1e3
let gmm = abs(i(vro1)-i(vro2))
alter vim1 acmag = 0
alter vim2 acmag = 0
alter vax1 acmag = 0.5
alter vax2 acmag = 0.5
alter vax2 acphase = 180
ac lin 1 1e3 1e3
let gma = abs(i(vro1)-i(vro2))
let aux_ratio = gma/ac1.gmm
set aux_ratio = "$&aux_ratio"
* ---- transient
tran 0.1n 2680n 0 0.5n
let vax = v(xw.ap)-v(xw.an)
meas tran vaz find vax at=1427.5n
meas tran vset find vax at=2677.5n
meas tran vset2 find vax at=2552.5n
let az_stored_mv = 1000*vaz*$aux_ratio
let az_settled_mv = 1000*vset*$aux_ratio
let az_missing_mv = abs(az_stored_mv-az_settled_mv)
let az_drift_mv = abs(vset-vset2)*1000*$aux_ratio
let iw = -i(vddw)
meas tran ipd avg iw from=20n to=200n
let idd_pd_ua = 1e6*ipd
meas tran ibe find i(vibw) at=2677n
let ib_ua = 1e6*ibe
echo "aux_ratio = $aux_ratio"
echo "az_stored_mv = $&az_stored_mv"
echo "az_settled_mv = $&az_settled_mv"
echo "az_missing_mv = $&az_missing_mv"
echo "az_drift_mv = $&az_drift_mv"
echo "idd_pd_ua = $&idd_pd_ua"
echo "ib_ua = $&ib_ua"
.endc
.end
