* cmp_noise: comparator input-referred noise, an estimate from .noise
* ngspice has no periodic noise analysis, so the clocked comparator's noise is
* estimated from two .noise runs at its operating point, in a bandwidth set by the
* latch's integration time:
* 0. T_int, from one strobe in a short transient (inputs at 0.9 V): the time from the
*    x nodes leaving vdda (50 mV) to the outputs la/lb leaving it (50 mV), i.e. while
*    the input pair's current integrates on the x nodes, before the cross-coupled pair
*    takes over. The latch averages its input over T_int, a window whose noise
*    bandwidth is f_int = 1/(2*T_int).
* 1. preamp: clk low (latch in reset, its input gates load the preamp). The preamp's
*    differential output noise is integrated from 1 kHz (below that, 1/f noise acts as
*    offset) to f_int and divided by its low-frequency gain; the preamp's own pole lies
*    far below f_int, so its whole noise band counts.
* 2. latch input pair: a replica of the StrongARM's tail and input pair (sizes kept
*    equal to XMl0, XMl1, XMl2 of spice/comparator.spice) at the start of evaluation:
*    gate at vdd, drains at vdda (noiseless 1 kohm probes), inputs at the preamp's output
*    common mode. Its input-referred noise from 1 kHz to f_int is referred to the
*    comparator input through the preamp gain.
* The two add in power. Inputs through 100 ohm a side from the OTA-output common mode
* source (0.9 V); ib from the bias block, as in the converter.

Vdda vdda 0 {vdd}
Vdda_b vdda_b 0 {vdd}
Vddd vddd 0 {vdd}
Vpd pdin 0 0
Rpd pdin pdi 50
Xbpd pdi 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2
Xbias vdda_b 0 pd ib_ota ib_cmp bias
XMdo ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs: the differential input is Vip's ac (Vin holds its side at the CM)
Vip ipx 0 dc 0.9 ac 1
Vin inx 0 dc 0.9
Rip ipx inp 100
Rin inx inn 100
* strobe through 50 ohm: low (reset) at the operating point of the .noise runs; one
* strobe at 20 ns for the transient that gives T_int
Vclk clkx 0 pulse(0 {vdd} 19.5n 1n 1n 26n 125n)
Rclk clkx clk 50
Xdut vdda 0 pd ib_cmp inp inn clk q qb comparator
* q, qb: 10 fF of kit-cell inputs (estimate) and 5 fF of wire (wire load estimate)
Cq q 0 15f
Cqb qb 0 15f

* replica of the latch's tail and input pair at the start of evaluation: tail gate at
* vdd; the gates' 1.2 V is replaced by the preamp's output common mode after the op
Vrc rclk 0 {vdd}
Vrg1 rg1 0 dc 1.2 ac 1
Vrg2 rg2 0 dc 1.2
XMr0 rls rclk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr1 ra rg1 rls 0 sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMr2 rb rg2 rls 0 sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
Rra vdda ra 1k noisy=0
Rrb vdda rb 1k noisy=0

.control
* 0. integration time of the latch, one strobe
save v(vdda) v(xdut.xa) v(xdut.xb) v(xdut.la) v(xdut.lb)
tran 5p 30n
let dx = v(vdda) - (v(xdut.xa) + v(xdut.xb))/2
let dl = v(vdda) - (v(xdut.la) + v(xdut.lb))/2
meas tran tx when dx=0.05 rise=1 from=19n
meas tran tl when dl=0.05 rise=1 from=19n
let tint = tl - tx
let fint = 1/(2*tint)
set fstop = "$&fint"
* operating point, replica inputs at the preamp's output common mode
* (delete all: the .noise runs need their own vectors, not the transient's save list)
delete all
op
let vcmo = (v(xdut.pop) + v(xdut.pon))/2
alter vrg1 dc = vcmo
alter vrg2 dc = vcmo
* 1. preamp (results kept in variables: each analysis makes a new plot)
noise v(xdut.pop, xdut.pon) vip dec 20 1k $fstop
let gain_pre = noise1.onoise_spectrum[0]/noise1.inoise_spectrum[0]
let vpre = noise2.onoise_total/gain_pre
set gain_pre = "$&gain_pre"
set vpre = "$&vpre"
set tint = "$&tran1.tint"
* 2. latch pair replica
noise v(ra, rb) vrg1 dec 20 1k $fstop
let vlat = noise4.inoise_total/$gain_pre
let t_int_ns = $tint*1e9
let gain_pre = $gain_pre
let vn_pre_uv = $vpre*1e6
let vn_latch_uv = vlat*1e6
let vn_uv = sqrt($vpre^2 + vlat^2)*1e6
echo "note: vn_uv is an estimate from .noise (ngspice has no periodic noise analysis)"
echo "t_int_ns = $&t_int_ns"
echo "gain_pre = $&gain_pre"
echo "vn_pre_uv = $&vn_pre_uv"
echo "vn_latch_uv = $&vn_latch_uv"
echo "vn_uv = $&vn_uv"
.endc
.end
