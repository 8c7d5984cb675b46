* convert: the whole converter at transistor level with the co-simulated logic, 8 DC inputs
.include benches/adc_bench.inc
* inputs near major transitions (0, +/-0.25, +/-0.5 V) and near both ends;
* differential vin (volts): -0.9301 -0.5003 -0.2498 -0.0004 0.0006 0.2504 0.4997 0.9102
* vinp = vcm + vin/2 and vinn = vcm - vin/2, each stepped 200 ns after a sampling instant
Vinp vinp_s 0 pwl(0n 0.43495 1637.5n 0.43495 1639.5n 0.64985 3262.5n 0.64985 3264.5n 0.77510 4887.5n 0.77510 4889.5n 0.89980 6512.5n 0.89980 6514.5n 0.90030 8137.5n 0.90030 8139.5n 1.02520 9762.5n 1.02520 9764.5n 1.14985 11387.5n 1.14985 11389.5n 1.35510)
Vinn vinn_s 0 pwl(0n 1.36505 1637.5n 1.36505 1639.5n 1.15015 3262.5n 1.15015 3264.5n 1.02490 4887.5n 1.02490 4889.5n 0.90020 6512.5n 0.90020 6514.5n 0.89970 8137.5n 0.89970 8139.5n 0.77480 9762.5n 0.77480 9764.5n 0.65015 11387.5n 0.65015 11389.5n 0.44490)
* pd high at the start (bias off, OTA preset, logic asleep), released with rst_n at 30 ns:
* the converter starts as a user starts it, not from an operating point of a running core
Vpd pd_s 0 pwl(0 {vdd} 30n {vdd} 31n 0)
* reltol 1e-3 with steps of at most 1 ns, at a third of the time of gear with reltol 1e-4:
* the residues of a conversion differ by up to about 0.2 mV (0.4 LSB) between the two
* (doc/design-notes.md)
.options reltol=1e-3
* KLU: the same solution, 15 % faster on the whole converter (one thread)
.options klu
.control
save v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
+ v(xadc.outp) v(xadc.outn) v(xadc.xp) v(xadc.xn) v(vdda) v(vddd) v(vcm) vdda#branch vddd#branch
+ v(clk) v(xadc.strobe) v(xadc.q) v(xadc.smp_in) v(xadc.smp_cm) v(xadc.ref) v(xadc.fb) v(xadc.az)
+ v(xadc.rst1) v(xadc.rst2) v(xadc.share) v(xadc.share_b) v(xadc.dp1) v(xadc.dm1) v(xadc.dp2)
+ v(xadc.dm2) v(xadc.dp1_b) v(xadc.dm1_b) v(xadc.dp2_b) v(xadc.dm2_b) v(xadc.ph1) v(xadc.ph2)
+ v(xadc.xcore.a1) v(xadc.xcore.b1) v(xadc.xcore.a2) v(xadc.xcore.b2) v(xadc.xota.cmfb)
tran 0.5n 14.65u 0 1n
* the waveforms above, for reading the phases, drives, summing nodes, output CM and residue:
* convert.raw in the run's own folder (build/, never committed)
write convert.raw
let vd = v(vdda)
* each code pin read as a bit (above half the supply), then weighted
let hv = vd/2
let codev = (v(code11) gt hv)*2048 + (v(code10) gt hv)*1024 + (v(code9) gt hv)*512 + (v(code8) gt hv)*256 + (v(code7) gt hv)*128 + (v(code6) gt hv)*64 + (v(code5) gt hv)*32 + (v(code4) gt hv)*16 + (v(code3) gt hv)*8 + (v(code2) gt hv)*4 + (v(code1) gt hv)*2 + (v(code0) gt hv)
let cmv = (v(xadc.outp) + v(xadc.outn))/2 - v(vcm)
let dxv = v(xadc.xp) - v(xadc.xn)
let dov = v(xadc.outp) - v(xadc.outn)
let ptot = -(v(vdda)*vdda#branch + v(vddd)*vddd#branch)
set vins = ( -0.9301 -0.5003 -0.2498 -0.0004 0.0006 0.2504 0.4997 0.9102 )
let n = 1
let cmmax = 0
let cmpk = 0
let dxmax = 0
let stmax = 0
let nvalid = 0
let vxfirst = 0
let vxrest = 0
let vxdiff = 0
* schedule fixed by the logic (rtl/adc_ctrl.sv, WAKE = 7): pd and rst_n released at 30 ns;
* conversion N samples until 1437.5 + (N-1)*1625 ns and its code is out at 3125 + (N-1)*1625
* ns (read 60 ns later); strobe k at 36 ns into its high half; DUMP k ends 1 ns before the
* next rise. cm_mv: output CM from vcm where each phase has settled (end of FLIP, every
* strobe, end of every DUMP); cm_peak_mv: the same, continuous; settle_uv: change of the
* differential output over the 10 ns after each strobe; dump_dx_uv: xp - xn at each DUMP's
* end; p_mw: vdda + vddd converting (the logic apart); valid_n: codes seen (8 expected).
* The auto-zero's residue as the integrator holds it (R25), each conversion's settled xp - xn
* (the mean of its last four DUMP ends): az_first_uv of conversion 1, the first after the
* wake (magnitude; az_first_sv_uv signed), az_rest_uv the largest magnitude of conversions 2
* to 8, az_diff_uv the largest difference of theirs from conversion 1's
while n le 8
  let tcode = 3185e-9 + (n - 1)*1625e-9
  meas tran cx find codev at=$&tcode
  let cr = floor(cx + 0.5)
  echo "code_$&n = $&cr"
  echo "vin_$&n = $vins[$&n]"
  let tv = tcode - 40e-9
  meas tran vx find v(valid) at=$&tv
  if vx gt 0.9
    let nvalid = nvalid + 1
  end
  let t1 = 1437.5e-9 + (n - 1)*1625e-9 + 5e-9
  let t2 = t1 + 1490e-9
  meas tran cmhi max cmv from=$&t1 to=$&t2
  meas tran cmlo min cmv from=$&t1 to=$&t2
  if abs(cmhi) gt cmpk
    let cmpk = abs(cmhi)
  end
  if abs(cmlo) gt cmpk
    let cmpk = abs(cmlo)
  end
  let tfl = 1375e-9 + (n - 1)*1625e-9 + 124e-9
  meas tran cfl find cmv at=$&tfl
  if abs(cfl) gt cmmax
    let cmmax = abs(cfl)
  end
  let k = 1
  while k le 12
    let ts = 1375e-9 + (n - 1)*1625e-9 + k*125e-9 + 36e-9
    let ts10 = ts + 10e-9
    meas tran s0 find dov at=$&ts
    meas tran s1 find dov at=$&ts10
    if abs(s1 - s0) gt stmax
      let stmax = abs(s1 - s0)
    end
    meas tran cs find cmv at=$&ts
    if abs(cs) gt cmmax
      let cmmax = abs(cs)
    end
    let k = k + 1
  end
  let k = 1
  let vxsum = 0
  while k le 11
    let td = 1375e-9 + (n - 1)*1625e-9 + (k + 1)*125e-9 - 1e-9
    meas tran dxk find dxv at=$&td
    if abs(dxk) gt dxmax
      let dxmax = abs(dxk)
    end
    if k ge 8
      let vxsum = vxsum + dxk
    end
    meas tran ce find cmv at=$&td
    if abs(ce) gt cmmax
      let cmmax = abs(ce)
    end
    let k = k + 1
  end
  * the settled xp - xn of this conversion: the mean of the last four DUMP ends, whose
  * steps are small enough to leave the OTA at its residual offset
  let vxs = vxsum/4
  if n eq 1
    let vxfirst = vxs
  else
    if abs(vxs) gt vxrest
      let vxrest = abs(vxs)
    end
    if abs(vxs - vxfirst) gt vxdiff
      let vxdiff = abs(vxs - vxfirst)
    end
  end
  let n = n + 1
end
meas tran pavg avg ptot from=1437.5e-9 to=14.4e-6
let cm_mv = cmmax*1e3
let cm_peak_mv = cmpk*1e3
let p_mw = pavg*1e3
let dump_dx_uv = dxmax*1e6
let settle_uv = stmax*1e6
echo "cm_mv = $&cm_mv"
echo "cm_peak_mv = $&cm_peak_mv"
echo "p_mw = $&p_mw"
echo "dump_dx_uv = $&dump_dx_uv"
echo "settle_uv = $&settle_uv"
echo "valid_n = $&nvalid"
let az_first_uv = abs(vxfirst)*1e6
let az_first_sv_uv = vxfirst*1e6
let az_rest_uv = vxrest*1e6
let az_diff_uv = vxdiff*1e6
echo "az_first_uv = $&az_first_uv"
echo "az_first_sv_uv = $&az_first_sv_uv"
echo "az_rest_uv = $&az_rest_uv"
echo "az_diff_uv = $&az_diff_uv"
.endc
.end
