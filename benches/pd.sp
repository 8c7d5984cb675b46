* pd: power-down current of the analog blocks (vdda), clock running
.include benches/adc_bench.inc
Vinp vinp_s 0 1.1
Vinn vinn_s 0 0.7
* pd high throughout while the clock runs: clkgen, the logic and the boundary buffers (vddd)
* are active and every analog clock must stay stopped
Vpd pd_s 0 {vdd}
.options method=gear reltol=1e-4
.control
save vdda#branch vddd#branch
tran 0.5n 3u
* averaged over 1 us after 2 us of settling: a DC operating point would leave latches
* undecided
meas tran ia avg vdda#branch from=2u to=3u
meas tran id avg vddd#branch from=2u to=3u
let i_ua = -ia*1e6
let iddd_ua = -id*1e6
echo "i_ua = $&i_ua"
echo "iddd_ua = $&iddd_ua"
.endc
.end
