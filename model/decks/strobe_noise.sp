* strobe_noise: the noise that a comparator decision sees, the OTA in hold and the comparator's preamp together (estimate)
*
* Method. At a strobe the integrator holds (Ci only around the OTA) and the comparator's
* preamp, its latch in reset, drives the latch's input pair. The OTA's output noise in hold
* spreads over the hold loop's wide band (ota_noise's hold_rms integrates it at the bare
* outputs), but the decision sees it only through the preamp, whose band-limit cap sets a
* pole near 20 MHz. So the noise is read where the latch reads it: .noise of the preamp's
* differential output (xc.pon - xc.pop) with the OTA in hold feedback driving the real
* comparator, integrated from 1 kHz (below, the OTA's own part is auto-zeroed and the
* preamp's acts as offset) to 10 GHz, and referred to the comparator's input by the
* preamp's gain from the OTA's outputs (an .ac run): strobe_uv, at the comparator input,
* in the units of the residue. The latch's own part (cmp_noise's vn_latch_uv) adds in
* power where the model uses this figure. ngspice has no periodic noise: an estimate.
* Nodes with no DC path get one through 1e15 H inductors, open at every frequency read
* (>= 1 kHz), as in the ac and noise benches; the CMFB node goes to its steady state.

* ---- Ci: 16 stacked MIM units a side, as the noise bench
.subckt sn_unit a b
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XC2 a b sky130_fd_pr__cap_mim_m3_2 w=11.2 l=11.2
.ends
.subckt sn_ci a b
X1 a b sn_unit
X2 a b sn_unit
X3 a b sn_unit
X4 a b sn_unit
X5 a b sn_unit
X6 a b sn_unit
X7 a b sn_unit
X8 a b sn_unit
X9 a b sn_unit
X10 a b sn_unit
X11 a b sn_unit
X12 a b sn_unit
X13 a b sn_unit
X14 a b sn_unit
X15 a b sn_unit
X16 a b sn_unit
.ends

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
* the comparator's clock low: latch in reset, its input pair's gates on the preamp
Vclk clk0 0 0
Rclk clk0 clk 50

* ---- one bias block feeds both, as in the converter
Xb vdda 0 pd ibo ibc bias

* ---- the OTA in hold feedback: Ci outn->sp and outp->sn, 0.5 pF per summing node
Rcmh vcm0 cmh 50
Xh vdda 0 pd ibo hsp hsn hop hon cmh azl azl ph1 ph2 ota
XCih1 hon hsp sn_ci
XCih2 hop hsn sn_ci
Cph1 hsp 0 0.5p
Cph2 hsn 0 0.5p
Lh1 hsp cmh 1e15
Lh2 hsn cmh 1e15
Lh3 xh.ap hon 1e15
Lh4 xh.an hop 1e15
Ech csh 0 vol='0.5*(v(hop)+v(hon))+v(xh.vbref)-v(cmh)'
Lch csh xh.cmfb 1e15
* a differential test current into the summing nodes, for the preamp's gain
Ith1 0 hsp dc 0 ac 0
Ith2 hsn 0 dc 0 ac 0

* a source only for .noise to name (no part of the circuit)
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k

* ---- the comparator on the OTA's outputs, with 30 fF of wire a side
Xc vdda 0 pd ibc hop hon clk q qb comparator
Cw1 hop 0 30f
Cw2 hon 0 30f

.control
op
alter ith1 acmag = 1u
alter ith2 acmag = 1u
ac dec 10 1e3 1e4
let gpre = abs(v(xc.pon)-v(xc.pop))/abs(v(hop)-v(hon))
meas ac g0 find gpre at=1e3
set g0 = "$&g0"
alter ith1 acmag = 0
alter ith2 acmag = 0
noise v(xc.pon,xc.pop) vnin dec 20 1e3 10g
setplot previous
let s = integ(onoise_spectrum^2)
let n = length(s)
let strobe_uv = 1e6*sqrt(s[n-1])/$g0
echo "strobe_gain = $g0"
echo "strobe_uv = $&strobe_uv"
.endc
.end
