* switches: on-resistance, off-leakage and gate load of the core's switches, measured on the core itself
* Each Ron comes from a 1 mV difference across a path of switches that are on, the node swept
* over the range it sees in the converter; the labelled plates (a1, b1, op) split the path.
* The controls sit at 0 / vdd as clkgen drives them.
*   ron_samp_max_ohm    100 ohm source + input gate + smp_cm, worst over 0.4 to 1.4 V
*   ron_in_max_ohm      input gate (smp_in) over 0.4 to 1.4 V; ron_cm_ohm: smp_cm at vcm
*   ron_tg_mid_max_ohm  RST and DUMP gates, worst over vcm +/- 0.25 V (the plates' range
*                       while sharing and dumping; SHARE is the same gate as DUMP)
*   ron_tg_vcm_ohm      RST and DUMP gates at vcm
*   ron_tg_max_ohm      fb, RST and DUMP gates, worst over 0.35 to 1.45 V
*                       (RST joins a plate to its partner: dp1 and rst1 on, the path
*                       xn -> a1 -> b1 -> xp, each gate read apart)
*   ron_refp_ohm        a plate's REF gate at 1.4 V (refp);  ron_refn_ohm: at 0.4 V (refn)
*   leak_tg_pa          off gate with 0.5 V across (either sign), worst
*   leak_refp_pa, leak_refn_pa   off REF gate facing a plate at vcm
*   leak_plate_na       a held plate's total: the net current out of the plates while REF
*                       holds them at 1.4 V, at 0.4 V, and at refp / refn (a at 1.4 V, b at
*                       0.4 V, as after REF: the RST gate then has the cap's 1 V across it)
*                       (every gate's channel and every junction on the plate: RST, SHARE,
*                       two DUMP, and the REF gate's own, both of its sides counted), read at
*                       the reference sources, a plate's worst, plus the off REF gate's
*                       leakage
*   cg_<line>_ff        gate load of each of the 22 drive lines (both switches it drives,
*                       wiring of the drawn core included), the larger of its on and off
*                       states, at 1 MHz
Vdd vdda 0 {vdd}
* node sources: the summing nodes sit 1 mV above vcm, the inputs 1 mV above the outputs
Vvcm vcm 0 0.9
Vdxp xp vcm 1m
Vdxn xn vcm 1m
Vx x 0 0.9
Vop outp x 0
Von outn x 0
Vdip vinp x 1m
Vdin vinn x 1m
Vrefp refp 0 1.4
Vrefn refn 0 0.4
* controls, all off to start
Vsmp_in smp_in 0 0
Vsmp_in_b smp_in_b 0 {vdd}
Vsmp_cm smp_cm 0 0
Vsmp_cm_b smp_cm_b 0 {vdd}
Vref ref 0 0
Vref_b ref_b 0 {vdd}
Vfb fb 0 0
Vfb_b fb_b 0 {vdd}
Vrst1 rst1 0 0
Vrst1_b rst1_b 0 {vdd}
Vrst2 rst2 0 0
Vrst2_b rst2_b 0 {vdd}
Vshare share 0 0
Vshare_b share_b 0 {vdd}
Vdp1 dp1 0 0
Vdp1_b dp1_b 0 {vdd}
Vdm1 dm1 0 0
Vdm1_b dm1_b 0 {vdd}
Vdp2 dp2 0 0
Vdp2_b dp2_b 0 {vdd}
Vdm2 dm2 0 0
Vdm2_b dm2_b 0 {vdd}
Xcore vdda 0 vinp vinn refp refn vcm xp xn outp outn
+ smp_in smp_in_b smp_cm smp_cm_b ref ref_b fb fb_b rst1 rst1_b rst2 rst2_b
+ share share_b dp1 dp1_b dm1 dm1_b dp2 dp2_b dm2 dm2_b capcore
.control
op
let vd = v(vdda)
set vdd_s = "$&vd"
* --- sampling: smp_in, smp_cm and fb on; the outputs swept, vcm at 0.9 V
alter Vsmp_in dc = $vdd_s
alter Vsmp_in_b dc = 0
alter Vsmp_cm dc = $vdd_s
alter Vsmp_cm_b dc = 0
alter Vfb dc = $vdd_s
alter Vfb_b dc = 0
dc Vx 0.35 1.45 0.01
let ip = abs(i(Vdip))
let ron_in = (v(vinp) - v(xcore.op))/ip
let ron_fb = (v(xcore.op) - v(outp))/ip
let ron_cm = 1e-3/abs(i(Vdxp))
meas dc rcm find ron_cm at=0.9
let samp = 100 + ron_in + rcm
meas dc rsamp max samp from=0.4 to=1.4
meas dc rin max ron_in from=0.4 to=1.4
let ron_fb_max = vecmax(ron_fb)
set s_samp = "$&rsamp"
set s_in = "$&rin"
set s_cm = "$&rcm"
set s_fb = "$&ron_fb_max"
* --- RST and DUMP: rst1 and dp1 on; xn (1 mV above) -> a1 -> b1 -> xp (at vcm), vcm swept
alter Vsmp_in dc = 0
alter Vsmp_in_b dc = $vdd_s
alter Vsmp_cm dc = 0
alter Vsmp_cm_b dc = $vdd_s
alter Vfb dc = 0
alter Vfb_b dc = $vdd_s
alter Vrst1 dc = $vdd_s
alter Vrst1_b dc = 0
alter Vdp1 dc = $vdd_s
alter Vdp1_b dc = 0
alter Vdxp dc = 0
dc Vvcm 0.35 1.45 0.01
let ia = abs(i(Vdxn))
let ron_dump = (v(xn) - v(xcore.a1))/ia
let ron_dump_b = (v(xcore.b1) - v(xp))/ia
let ron_rst = (v(xcore.a1) - v(xcore.b1))/ia
meas dc rdump_mid max ron_dump from=0.65 to=1.15
meas dc rdumpb_mid max ron_dump_b from=0.65 to=1.15
meas dc rrst_mid max ron_rst from=0.65 to=1.15
meas dc rdump_vcm find ron_dump at=0.9
meas dc rdumpb_vcm find ron_dump_b at=0.9
meas dc rrst_vcm find ron_rst at=0.9
let ron_tg_mid_max_ohm = max(max(rdump_mid, rdumpb_mid), rrst_mid)
let ron_tg_vcm_ohm = max(max(rdump_vcm, rdumpb_vcm), rrst_vcm)
let rmx = max(max(vecmax(ron_dump), vecmax(ron_dump_b)), vecmax(ron_rst))
let ron_tg_max_ohm = max($s_fb, rmx)
set s_mid = "$&ron_tg_mid_max_ohm"
set s_vcm = "$&ron_tg_vcm_ohm"
set s_max = "$&ron_tg_max_ohm"
* --- REF gates: ref and dp1 on, rst1 off; refp -> a1 -> xn at 1.4 V (refn and xp at 1.4 V
* too, so b1 carries nothing), then refn -> b1 -> xp at 0.4 V
alter Vrst1 dc = 0
alter Vrst1_b dc = $vdd_s
alter Vref dc = $vdd_s
alter Vref_b dc = 0
alter Vdxn dc = 0
alter Vvcm dc = 1.4
alter Vrefp dc = 1.401
alter Vrefn dc = 1.4
op
let ron_refp_ohm = (v(refp) - v(xcore.a1))/abs(i(Vrefp))
set s_refp = "$&ron_refp_ohm"
alter Vvcm dc = 0.4
alter Vrefp dc = 0.4
alter Vrefn dc = 0.401
op
let ron_refn_ohm = (v(refn) - v(xcore.b1))/abs(i(Vrefn))
set s_refn = "$&ron_refn_ohm"
* --- leakage of the REF gates: ref off, dp1 and dp2 hold the plates at xn / xp (vcm)
alter Vref dc = 0
alter Vref_b dc = $vdd_s
alter Vdp2 dc = $vdd_s
alter Vdp2_b dc = 0
alter Vdxn dc = 1m
alter Vdxp dc = 1m
alter Vvcm dc = 0.9
alter Vrefp dc = 1.4
alter Vrefn dc = 0.4
op
let leak_refp_pa = abs(i(Vrefp))/2*1e12
let leak_refn_pa = abs(i(Vrefn))/2*1e12
set s_lrp = "$&leak_refp_pa"
set s_lrn = "$&leak_refn_pa"
* --- leakage of the gates: REF holds all four plates at 1.4 V, then at 0.4 V; xn faces
* four DUMP gates (dp1_a, dm1_b, dp2_a, dm2_b) with 0.5 V across; then a at refp = 1.4 V
* and b at refn = 0.4 V, as REF leaves them
alter Vdp1 dc = 0
alter Vdp1_b dc = $vdd_s
alter Vdp2 dc = 0
alter Vdp2_b dc = $vdd_s
alter Vref dc = $vdd_s
alter Vref_b dc = 0
alter Vrefp dc = 1.4
alter Vrefn dc = 1.4
op
* (each figure carried to the next run as a string, in pA)
let lhi = abs(i(Vdxn))/4*1e12
set s_lhi = "$&lhi"
let phi = max(abs(i(Vrefp)), abs(i(Vrefn)))/2*1e12
set s_phi = "$&phi"
alter Vrefp dc = 0.4
alter Vrefn dc = 0.4
op
let llo = abs(i(Vdxn))/4*1e12
set s_llo = "$&llo"
let plo = max(abs(i(Vrefp)), abs(i(Vrefn)))/2*1e12
set s_plo = "$&plo"
alter Vrefp dc = 1.4
alter Vrefn dc = 0.4
op
let pab = max(abs(i(Vrefp)), abs(i(Vrefn)))/2*1e12
let leak_tg_pa = max($s_lhi, $s_llo)
let leak_plate_na = (max(max($s_phi, $s_plo), pab) + max($s_lrp, $s_lrn))*1e-3
set s_ltg = "$&leak_tg_pa"
set s_lpl = "$&leak_plate_na"
* --- gate loads: each pair of drive lines off, then on, with the plates held at vcm by REF
* (refp = refn = vcm; by dp1 and dp2 onto xn / xp while ref is measured) and the outer
* plates by fb (by smp_in while fb is measured); one line driven at a time
alter Vrefp dc = 0.9
alter Vrefn dc = 0.9
alter Vvcm dc = 0.9
alter Vx dc = 0.9
foreach h ref fb
  alter V$h dc = $vdd_s
  alter V{$h}_b dc = 0
end
foreach n smp_in smp_cm share dp1 dm1 dp2 dm2 rst1 rst2
  set nb = "{$n}_b"
  foreach line $n $nb
    alter @V{$line}[acmag] = 1
    ac lin 1 1meg 1meg
    let c0v = abs(imag(i(V$line)))/(2*pi*1e6)*1e15
    set c0 = "$&c0v"
    alter V$n dc = $vdd_s
    alter V$nb dc = 0
    ac lin 1 1meg 1meg
    let cg = max($c0, abs(imag(i(V$line)))/(2*pi*1e6)*1e15)
    echo "cg_{$line}_ff = $&cg"
    alter V$n dc = 0
    alter V$nb dc = $vdd_s
    alter @V{$line}[acmag] = 0
  end
end
alter Vref dc = 0
alter Vref_b dc = $vdd_s
foreach h dp1 dp2
  alter V$h dc = $vdd_s
  alter V{$h}_b dc = 0
end
foreach n ref
  set nb = "{$n}_b"
  foreach line $n $nb
    alter @V{$line}[acmag] = 1
    ac lin 1 1meg 1meg
    let c0v = abs(imag(i(V$line)))/(2*pi*1e6)*1e15
    set c0 = "$&c0v"
    alter V$n dc = $vdd_s
    alter V$nb dc = 0
    ac lin 1 1meg 1meg
    let cg = max($c0, abs(imag(i(V$line)))/(2*pi*1e6)*1e15)
    echo "cg_{$line}_ff = $&cg"
    alter V$n dc = 0
    alter V$nb dc = $vdd_s
    alter @V{$line}[acmag] = 0
  end
end
foreach h dp1 dp2 fb
  alter V$h dc = 0
  alter V{$h}_b dc = $vdd_s
end
foreach h ref smp_in
  alter V$h dc = $vdd_s
  alter V{$h}_b dc = 0
end
foreach n fb
  set nb = "{$n}_b"
  foreach line $n $nb
    alter @V{$line}[acmag] = 1
    ac lin 1 1meg 1meg
    let c0v = abs(imag(i(V$line)))/(2*pi*1e6)*1e15
    set c0 = "$&c0v"
    alter V$n dc = $vdd_s
    alter V$nb dc = 0
    ac lin 1 1meg 1meg
    let cg = max($c0, abs(imag(i(V$line)))/(2*pi*1e6)*1e15)
    echo "cg_{$line}_ff = $&cg"
    alter V$n dc = 0
    alter V$nb dc = $vdd_s
    alter @V{$line}[acmag] = 0
  end
end
echo "ron_samp_max_ohm = $s_samp"
echo "ron_in_max_ohm = $s_in"
echo "ron_cm_ohm = $s_cm"
echo "ron_tg_mid_max_ohm = $s_mid"
echo "ron_tg_vcm_ohm = $s_vcm"
echo "ron_tg_max_ohm = $s_max"
echo "ron_refp_ohm = $s_refp"
echo "ron_refn_ohm = $s_refn"
echo "leak_tg_pa = $s_ltg"
echo "leak_refp_pa = $s_lrp"
echo "leak_refn_pa = $s_lrn"
echo "leak_plate_na = $s_lpl"
.endc
.end
