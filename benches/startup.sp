* startup: bias start-up on a slow supply ramp

* supplies: bias and the pd driver on the same ramp (one supply domain at power-up)
Vdda vdda 0 pwl(0 0 100u {vdd})
Vddd vddd 0 pwl(0 0 100u {vdd})

* pd: 0 through 50 ohm into a kit buffer, as the converter drives it
Vpd pdin 0 0
Rpd pdin pdi 50
Xbpd pdi 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2

Xdut vdda 0 pd ib_ota ib_cmp bias

* consumer estimates (their own ib diodes): NMOS diodes through 0 V current probes
Vmo ib_ota do 0
XMdo do do 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmc ib_cmp dc 0
XMdc dc dc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.options method=gear
.save i(Vmo) i(Vmc)
.control
tran 20n 110u uic
* read 10 us after the 100 us ramp ends
meas tran io find i(Vmo) at=110u
meas tran ic find i(Vmc) at=110u
let ib_ua = io*1e6
let ib_cmp_ua = ic*1e6
echo "ib_ua = $&ib_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
.endc
.end
