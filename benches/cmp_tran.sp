* cmp_tran: comparator decisions, delay, memory and supply current

* vh: large input, a side (0.5 V); vs: small input, a side (50 uV, 100 uV differential)
.param vh=0.5 vs=50u
Vdda vdda 0 {vdd}
Vdda_b vdda_b 0 {vdd}
Vddd vddd 0 {vdd}

* ib from the bias block (ib_cmp); its ib_ota output feeds an NMOS diode, an estimate of the
* OTA's own
* pd low through a kit buffer
Vpd pdin 0 0
Rpd pdin pdi 50
Xbpd pdi 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2

Xbias vdda_b 0 pd ib_ota ib_cmp bias
XMdo ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs: a side = 0.9 V +/- vid/2 through 100 ohm, steps 1 ns after each strobe fall
* (62 ns + k*125 ns), so each decision follows the full reset time. Strobes 0..4: -1 V,
* +100 uV, +1 V, -100 uV, +100 uV: both 100 uV decisions follow a large opposite input
* (+/-0.5 V a side, the worst step) and must flip q (recovery, no memory)
Vip ipx 0 pwl(0 {0.9-vh} 63n {0.9-vh} 64n {0.9+vs} 188n {0.9+vs} 189n {0.9+vh}
+ 313n {0.9+vh} 314n {0.9-vs} 438n {0.9-vs} 439n {0.9+vs})
Vin inx 0 pwl(0 {0.9+vh} 63n {0.9+vh} 64n {0.9-vs} 188n {0.9-vs} 189n {0.9-vh}
+ 313n {0.9-vh} 314n {0.9+vs} 438n {0.9+vs} 439n {0.9-vs})
Rip ipx inp 100
Rin inx inn 100

* strobe as in the converter: rises at 35 ns + k*125 ns, high 27 ns, 1 ns edges, 50 ohm
Vclk clkx 0 pulse(0 {vdd} 34.5n 1n 1n 26n 125n)
Rclk clkx clk 50

Xdut vdda 0 pd ib_cmp inp inn clk q qb comparator
* q, qb: 10 fF of kit-cell inputs (estimate) and 5 fF of wire (wire load estimate)
Cq q 0 10f
Cqb qb 0 10f
Cwq q 0 5f
Cwqb qb 0 5f

.options method=gear
.save v(q) v(qb) v(clk) v(vdda) i(Vdda) v(inp) v(inn)
.control
tran 50p 640n
let qn = v(q)/v(vdda)
let qbn = v(qb)/v(vdda)
let cn = v(clk)/v(vdda)
* strobe 1 (+100 uV): q rises, qb falls
meas tran ts1 when cn=0.5 rise=2
meas tran tq1 when qn=0.5 rise=1 td=150n
meas tran tb1 when qbn=0.5 fall=1 td=150n
* strobe 3 (-100 uV): q falls, qb rises
meas tran ts3 when cn=0.5 rise=4
meas tran tq3 when qn=0.5 fall=1 td=400n
meas tran tb3 when qbn=0.5 rise=1 td=400n
* strobe 4 (+100 uV after -100 uV): q rises, qb falls
meas tran ts4 when cn=0.5 rise=5
meas tran tq4 when qn=0.5 rise=1 td=525n
meas tran tb4 when qbn=0.5 fall=1 td=525n
* t_dec_ns: strobe at 50 % to the later of q and qb at 50 %, worst of the small decisions
let d1 = max(tq1, tb1) - ts1
let d3 = max(tq3, tb3) - ts3
let d4 = max(tq4, tb4) - ts4
let t_dec_ns = max(max(d1, d3), d4)*1e9
* q before each next strobe (k*125 + 150 ns); expected 0 1 1 0 1
meas tran q0 find qn at=150n
meas tran q1 find qn at=275n
meas tran q2 find qn at=400n
meas tran q3 find qn at=525n
meas tran q4 find qn at=635n
let wrong = (q0 gt 0.5) + (q1 lt 0.5) + (q2 lt 0.5) + (q3 gt 0.5) + (q4 lt 0.5)
* i_ua: vdda current over four whole clock periods; kick_uv: largest change of the
* differential input during strobe 1 (kickback)
meas tran iavg avg i(Vdda) from=125n to=625n
let i_ua = -iavg*1e6
let dv = v(inp) - v(inn)
meas tran dv0 find dv at=158n
let kv = abs(dv - dv0)
meas tran kmax max kv from=158n to=185n
let kick_uv = kmax*1e6
echo "t_dec_ns = $&t_dec_ns"
echo "wrong = $&wrong"
echo "i_ua = $&i_ua"
echo "kick_uv = $&kick_uv"
.endc
.end
