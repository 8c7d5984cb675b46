* cmp_offset: the comparator's input offset at the corner and sample, from two slow differential ramps
*
* Method.
* - The bias block and the comparator as in benches/cmp_tran.sp: ib from the bias block
*   (ib_cmp), pd low through a kit buffer, the inputs through 100 ohm a side about 0.9 V,
*   the strobe as in the converter (rises 35 ns + k*125 ns, high 27 ns, 1 ns edges, 50
*   ohm), q and qb loaded by 15 fF. The core and the OTA are in the run only to draw
*   (below); they sit idle.
* - The differential input vd = v(inp) - v(inn) ramps linearly in time, each side by vd/2
*   about 0.9 V, one strobe a clock; q is read 100 ns after each strobe's rise (before
*   the next). q = 1 when vd + cmp_os_v > 0, so q flips once, where vd crosses the
*   threshold -cmp_os_v. The threshold is the mean of vd at the last strobe of the first
*   decision and at the first strobe of the other (vd at each strobe's rise).
* - Pass 1: vd from -12 to +12 mV over 49 strobes (0.5 mV apart) gives a first bracket.
*   Pass 2, a new transient: vd from the pass-1 threshold + 0.6 mV down to it - 0.6 mV
*   over 49 strobes, 25 uV apart. Resolution: +/-12.5 uV, half the pass-2 step. The ramp
*   runs in opposite directions in the two passes, so a decision that kept memory of the
*   ones before it (hysteresis) would leave pass 2 without a flip in its window.
* - Pass 1 finds offsets within +/-12 mV: 15 sigma of the comparator's offset (0.79 mV,
*   spice/comparator.spice), 3.4 sigma of the low-Vt preamp pair it had before.
* - The preamp's band (8 to 11 ns, spice/comparator.spice) lags the ramp by up to 9 % of
*   a step: about 2 uV in pass 2.
* - Accuracy: reltol 1e-5. With ngspice's default reltol (1e-3) and 1 ns steps the
*   threshold of the comparator without mismatch read +728 uV on a rising ramp and -728
*   uV on a falling one (scratch runs at tt, the comparator with its earlier low-Vt
*   preamp pair): the step control let the latch's nodes carry an error of the order of
*   its input. With reltol 1e-5 both read 0 within the 50 uV bracket of those runs (18 uV
*   either side of 0), and this deck reads +4 uV without mismatch at all four corners.
* - Checked against a finer ramp at tt, sample 5 (scratch copy of this deck: pass 2 over
*   +/-0.12 mV in 5 uV steps, 0.2 ns steps, reltol 1e-6): cmp_thr_uv -1753.0 against
*   -1760.7 here, within this deck's resolution. A run takes 19 to 27 s of one thread.
* - Each pass prints how many times q changed (cmp_flips1, cmp_flips2; 1 expected). With
*   no flip in a pass, cmp_os_v and cmp_thr_uv are not printed and the run fails.
* - Printed: cmp_thr_uv, the threshold (uV, the differential input at which q flips), and
*   cmp_os_v = -threshold (V), the model's sign: q = 1 when (inp - inn) + cmp_os_v > 0.

Vdda vdda 0 {vdd}
Vdda_b vdda_b 0 {vdd}
Vddd vddd 0 {vdd}
* The converter's order (spice/adc.spice: core, OTA, comparator, bias), so that at a
* mismatch sample the comparator and the bias draw the same deviations as in the
* converter: the core and the OTA first, idle (every port but their wells and pd on
* ground; they draw, and carry no current), then the comparator, then the bias. At a
* corner nothing is drawn, and model/params.py leaves the idle part out: tied to the rails
* apart from the comparator, it made the run about 9 times as long for the same threshold
* (+3.9768 uV at tt with and without it; scratch runs).
* idle: begin
Xcore vdda 0 0 0 0 0 0 0 0 0 0
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda capcore
Xota vdda 0 vdda 0 0 0 0 0 0 0 0 0 0 ota
* idle: end
Xdut vdda 0 pd ib_cmp inp inn clk q qb comparator
* ib from the bias block (ib_cmp); its ib_ota output feeds an NMOS diode, an estimate of
* the OTA's own
Xbias vdda_b 0 pd ib_ota ib_cmp bias
XMdo ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pd low through a kit buffer
Vpd pdin 0 0
Rpd pdin pdi 50
Xbpd pdi 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2

* the ramp: vd = va + (vb - va)*r(t), r from 0 at t = 0 to 1 at the last strobe's rise
* (35 ns + 48*125 ns); va and vb are the DC of Vra and Vrb, set for each pass
Vra nra 0 dc -12m
Vrb nrb 0 dc 12m
Vru nru 0 pwl(0 0 6.035u 1)
Bip ipx 0 v = 0.9 + 0.5*(v(nra) + (v(nrb) - v(nra))*v(nru))
Bin inx 0 v = 0.9 - 0.5*(v(nra) + (v(nrb) - v(nra))*v(nru))
Rip ipx inp 100
Rin inx inn 100

* strobe as in the converter: rises at 35 ns + k*125 ns, high 27 ns, 1 ns edges, 50 ohm
Vclk clkx 0 pulse(0 {vdd} 34.5n 1n 1n 26n 125n)
Rclk clkx clk 50

* q, qb: 10 fF of kit-cell inputs (estimate) and 5 fF of wire (wire load estimate)
Cq q 0 15f
Cqb qb 0 15f

* KLU: the same threshold at tt sample 1 (625.352 uV), in 17 % less time than ngspice's
* default solver with the idle blocks in the run (scratch runs side by side)
.options method=gear reltol=1e-5 klu
.save v(q) v(vdda)
.control
let nstr = 49
let tend = 35n + 125n*(nstr - 1)
let thr = 0
let ok = 1
let pass = 1
while pass le 2
  if pass = 1
    let va = -12m
    let vb = 12m
  else
    let va = thr + 0.6m
    let vb = thr - 0.6m
  end
  alter vra dc = va
  alter vrb dc = vb
  tran 1n 6.2u
* q on a 1 ns grid, read at each strobe's rise + 100 ns
  linearize v(q)
  let k = 0
  let nflip = 0
  let found = 0
  let qprev = 0
  while k < nstr
    let qq = v(q)[135 + 125*k] gt 0.9
    if k > 0
      if qq ne qprev
        let nflip = nflip + 1
        if found = 0
          let v1 = va + (vb - va)*(35n + 125n*(k - 1))/tend
          let v2 = va + (vb - va)*(35n + 125n*k)/tend
          let thr = (v1 + v2)/2
          let found = 1
        end
      end
    end
    let qprev = qq
    let k = k + 1
  end
  if pass = 1
    echo "cmp_flips1 = $&nflip"
  else
    echo "cmp_flips2 = $&nflip"
  end
  if found = 0
    echo "cmp_offset: q did not flip in pass $&pass, vd from $&va to $&vb V"
    let ok = 0
    break
  end
  destroy all
  let pass = pass + 1
end
if ok = 1
  let cmp_thr_uv = thr*1e6
  let cmp_os_v = -thr
  echo "cmp_thr_uv = $&cmp_thr_uv"
  echo "cmp_os_v = $&cmp_os_v"
end
.endc
.end
