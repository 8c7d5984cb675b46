* bias_wake: bias power-down current and wake-up

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* pd: 1 for 2 us, then 0 (50 ohm, 1 ns edge), through a kit buffer
Vpd pdin 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
Rpd pdin pdi 50
Xbpd pdi 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2

Xdut vdda 0 pd ib_ota ib_cmp bias

* consumer estimates (their own ib diodes): NMOS diodes through 0 V current probes
Vmo ib_ota do 0
XMdo do do 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmc ib_cmp dc 0
XMdc dc dc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.options method=gear
.save i(Vmo) i(Vdda) v(pd) v(xdut.vst) v(vdda)
.control
tran 1n 5u
* i_pd_ua: vdda current over the last 1 us of power-down; t_settle_us: from the pd edge
* (50 % of the buffered pd) until ib_ota stays within 1 % of its final value (the mean of
* the last 100 ns, 3 us after the release); p_uw: active vdda power over the last 100 ns
meas tran ipd avg i(Vdda) from=1u to=2u
meas tran ifin avg i(Vmo) from=4.9u to=5u
meas tran ion avg i(Vdda) from=4.9u to=5u
meas tran vst find v(xdut.vst) at=5u
meas tran trel when v(pd)=0.9 fall=1
let err = abs(i(Vmo) - ifin) / ifin
meas tran tlast when err=0.01 cross=last
let t_settle_us = (tlast - trel)*1e6
let i_pd_ua = -ipd*1e6
let ib_final_ua = ifin*1e6
echo "t_settle_us = $&t_settle_us"
echo "i_pd_ua = $&i_pd_ua"
echo "ib_final_ua = $&ib_final_ua"
meas tran vsup avg v(vdda) from=4.9u to=5u
let p_uw = -ion*vsup*1e6
echo "p_uw = $&p_uw"
.endc
.end
