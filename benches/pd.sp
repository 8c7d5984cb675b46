* pd: power-down current of the analog blocks (vdda), clock running
* pd is high throughout; the converter's clock runs, so clkgen, the logic and the boundary
* buffers (on vddd) are active and every analog clock must stay stopped. The vdda current
* is averaged over 1 us of a transient after 2 us of settling (a DC operating point would
* leave latches undecided). Prints i_ua (vdda, averaged) and iddd_ua (vddd, reported).
.include benches/adc_bench.inc
Vinp vinp_s 0 1.1
Vinn vinn_s 0 0.7
Vpd pd_s 0 {vdd}
.options method=gear reltol=1e-4
.control
save vdda#branch vddd#branch
tran 0.5n 3u
meas tran ia avg vdda#branch from=2u to=3u
meas tran id avg vddd#branch from=2u to=3u
let i_ua = -ia*1e6
let iddd_ua = -id*1e6
echo "i_ua = $&i_ua"
echo "iddd_ua = $&iddd_ua"
.endc
.end
