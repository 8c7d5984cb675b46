* wake: power-down release at the worst clock phase, through the first conversions
.include benches/adc_bench.inc
* a DC input of +0.4123 V (differential), off any major transition
Vinp vinp_s 0 1.10615
Vinn vinn_s 0 0.69385
* 2 us of power-down (bias cut, CMFB preset, analog clocks stopped), released 2 ns after a
* rising clock edge, which the logic's synchroniser just misses: the release then waits
* longest for the sampling (the worst phase)
Vpd pd_s 0 pwl(0 {vdd} 2002n {vdd} 2003n 0)
* tolerances as in benches/convert.sp
.options reltol=1e-3
.options klu
.control
save v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xadc.outp) v(xadc.outn) v(xadc.smp_in) v(pd) v(vdda) v(vcm)
tran 0.5n 8.5u 0 1n
let vd = v(vdda)
* each code pin read as a bit (above half the supply), then weighted
let hv = vd/2
let codev = (v(code11) gt hv)*2048 + (v(code10) gt hv)*1024 + (v(code9) gt hv)*512 + (v(code8) gt hv)*256 + (v(code7) gt hv)*128 + (v(code6) gt hv)*64 + (v(code5) gt hv)*32 + (v(code4) gt hv)*16 + (v(code3) gt hv)*8 + (v(code2) gt hv)*4 + (v(code1) gt hv)*2 + (v(code0) gt hv)
let cmv = (v(xadc.outp) + v(xadc.outn))/2 - v(vcm)
let half = vd[0]/2
* t_us: pd release (50 %) to the first sampling (smp_in at 50 %); err_lsb: the first code
* against the third, settled one, of the same input (codes of conversions 1 and 3 out at
* 5125 and 8375 ns, read 60 ns later); cm_mv: the first conversion's largest output CM
* deviation from vcm (its sampling ends at 3437.5 ns)
meas tran trel when v(pd)=$&half fall=1
meas tran tsmp when v(xadc.smp_in)=$&half rise=1 from=2.0u
meas tran c1 find codev at=5185n
meas tran c3 find codev at=8435n
meas tran cmhi max cmv from=3442.5n to=4990n
meas tran cmlo min cmv from=3442.5n to=4990n
let t_us = (tsmp - trel)*1e6
let err_lsb = abs(floor(c1 + 0.5) - floor(c3 + 0.5))
let cm_mv = max(abs(cmhi), abs(cmlo))*1e3
let code_first = floor(c1 + 0.5)
let code_settled = floor(c3 + 0.5)
echo "t_us = $&t_us"
echo "err_lsb = $&err_lsb"
echo "cm_mv = $&cm_mv"
echo "code_first = $&code_first"
echo "code_settled = $&code_settled"
.endc
.end
