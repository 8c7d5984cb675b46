* ota_az: the auto-zeroed offset of the first conversion after wake against the later ones
*
* Method.
* - The bias block, the OTA, the capacitor core and the comparator (strobe held low: its
*   input load) as in the converter; the core's and the OTA's drives come from sources
*   through 50 ohm with 1 ns edges, in the order and at the times the clock generator
*   gives them (clock rises at multiples of 125 ns, ph1 in clk high, ph2 in clk low).
* - Wake: the bias is released at 212.5 ns and the OTA's pd at 812.5 ns; az, azg and
*   smp_cm are closed and fb holds Ci between each output and its summing plate, which
*   smp_cm keeps at vcm (RST holds C1's plates together). The first SMP starts 4 clocks
*   later, at the clock's fall (1312.5 ns): fb opens, smp_in and REF close, az stays
*   closed, so the wake's auto-zero runs straight into it.
* - Every SMP ends as the clock generator ends it, 125 ns after its start: az opens
*   2.5 ns after the clock's fall (ph2 rises 1.5 ns before it), then azg, smp_cm, smp_in
*   and REF, and fb closes (FLIP: the outputs go to vin = +0.26 V). DUMP 1 in the next
*   clock's low half (56 ns) dumps C1, charged to refp - refn = 0.5 V, which takes
*   outp - outn back by about as much: the outputs hold a residue of a few mV, as
*   in a conversion. 13 clocks after the first SMP the next starts at a clock's fall:
*   fb opens, az and azg close, then smp_cm, then smp_in and REF, 124.5 ns of az.
* - The auto-zeroed offset is the settled xp - xn at the end of each DUMP (the mean over
*   the 4 ns before its drive starts to fall), as the converter reads it:
*   az_first_signed_uv in conversion 1 (the wake's AZ), az_rest_signed_uv the largest in
*   magnitude of conversions 2 to 4; the rows take magnitudes, az_first_uv and
*   az_rest_uv, and az_diff_uv, the largest |conversion k - conversion 1|. hk_uv: the
*   mean xp - xn over the last clock of conversion k's hold (the outputs still, only the
*   CMFB refresh running). vaux_k_mv: the aux gates' difference at each az fall,
*   referred to the main input by aux_ratio (read by .ac on a copy with its outputs held,
*   as in benches/ota_wake.sp).
* - Nodes without a DC path in the converter get one through 1 Gohm for the operating
*   point.

.options klu reltol=1e-4
.param h={vdd}

* ---- supplies, references, inputs
Vdda vdda 0 {vdd}
Vref_p refp_s 0 1.15
Rrefp refp_s refp 50
Vref_n refn_s 0 0.65
Rrefn refn_s refn 50
Vvcm vcm_s 0 0.9
Rvcm vcm_s vcm 50
* vin = +0.2608 V through 100 ohm a side: the DUMP (0.264 V at tt) leaves about -3.5 mV,
* the residue seen at the start of the converter's SMPs
Vinp vinp_s 0 1.0304
Rinp vinp_s vinp 100
Vinn vinn_s 0 0.7696
Rinn vinn_s vinn 100

* ---- wake: bias block released at 212.5 ns, the OTA's pd at 812.5 ns
Vpdb pdb_s 0 pwl(0 {h} 212n {h} 213n 0)
Rpdb pdb_s pdb 50
Vpdo pdo_s 0 pwl(0 {h} 812n {h} 813n 0)
Rpdo pdo_s pdo 50

* the blocks first, in the converter's order (spice/adc.spice: core, OTA, comparator, bias),
* so that at a mismatch sample they draw the same deviations as in the converter (the
* model's block runs read this deck at the converter's samples)
Xcore vdda 0 vinp vinn refp refn vcm xp xn outp outn
+ smp_in smp_in_b smp_cm smp_cm_b ref ref_b fb fb_b rst1 rst1_b rst2 rst2_b
+ share share_b dp1 dp1_b dm1 dm1_b dp2 dp2_b dm2 dm2_b capcore
Xota vdda 0 pdo ib_ota xp xn outp outn vcm az azg ph1 ph2 ota
Xcmp vdda 0 pdb ib_cmp outp outn stb q qb comparator
Xbias vdda 0 pdb ib_ota ib_cmp bias
* wire load of the converter's top on each output
Cw_outp outp 0 30f
Cw_outn outn 0 30f

* ---- drives, each through 50 ohm with 1 ns edges (SMPs start at 1312.5, 2937.5,
* 4562.5 and 6187.5 ns and end 125 ns later)
Vaz az_s 0 pwl(0 {h} 1440n {h} 1441n 0 2940.5n 0 2941.5n {h} 3065n {h} 3066n 0
+ 4565.5n 0 4566.5n {h} 4690n {h} 4691n 0 6190.5n 0 6191.5n {h} 6315n {h} 6316n 0)
Raz az_s az 50
Vazg azg_s 0 pwl(0 {h} 1443n {h} 1444n 0 2940n 0 2941n {h} 3068n {h} 3069n 0
+ 4565n 0 4566n {h} 4693n {h} 4694n 0 6190n 0 6191n {h} 6318n {h} 6319n 0)
Razg azg_s azg 50
Vcm1 smp_cm_s 0 pwl(0 {h} 1446.5n {h} 1447.5n 0 2943.5n 0 2944.5n {h} 3071.5n {h}
+ 3072.5n 0 4568.5n 0 4569.5n {h} 4696.5n {h} 4697.5n 0 6193.5n 0 6194.5n {h}
+ 6321.5n {h} 6322.5n 0)
Rcm1 smp_cm_s smp_cm 50
Vcm2 smp_cm_bs 0 pwl(0 0 1446.5n 0 1447.5n {h} 2943.5n {h} 2944.5n 0 3071.5n 0
+ 3072.5n {h} 4568.5n {h} 4569.5n 0 4696.5n 0 4697.5n {h} 6193.5n {h} 6194.5n 0
+ 6321.5n 0 6322.5n {h})
Rcm2 smp_cm_bs smp_cm_b 50
Vsi1 smp_in_s 0 pwl(0 0 1321.5n 0 1322.5n {h} 1449.5n {h} 1450.5n 0 2946.5n 0
+ 2947.5n {h} 3074.5n {h} 3075.5n 0 4571.5n 0 4572.5n {h} 4699.5n {h} 4700.5n 0
+ 6196.5n 0 6197.5n {h} 6324.5n {h} 6325.5n 0)
Rsi1 smp_in_s smp_in 50
Vsi2 smp_in_bs 0 pwl(0 {h} 1321.5n {h} 1322.5n 0 1449.5n 0 1450.5n {h} 2946.5n {h}
+ 2947.5n 0 3074.5n 0 3075.5n {h} 4571.5n {h} 4572.5n 0 4699.5n 0 4700.5n {h}
+ 6196.5n {h} 6197.5n 0 6324.5n 0 6325.5n {h})
Rsi2 smp_in_bs smp_in_b 50
Rrf1 smp_in ref 1
Rrf2 smp_in_b ref_b 1
Vfb1 fb_s 0 pwl(0 {h} 1313.5n {h} 1314.5n 0 1452.5n 0 1453.5n {h} 2938.5n {h}
+ 2939.5n 0 3077.5n 0 3078.5n {h} 4563.5n {h} 4564.5n 0 4702.5n 0 4703.5n {h}
+ 6188.5n {h} 6189.5n 0 6327.5n 0 6328.5n {h})
Rfb1 fb_s fb 50
Vfb2 fb_bs 0 pwl(0 0 1313.5n 0 1314.5n {h} 1452.5n {h} 1453.5n 0 2938.5n 0
+ 2939.5n {h} 3077.5n {h} 3078.5n 0 4563.5n 0 4564.5n {h} 4702.5n {h} 4703.5n 0
+ 6188.5n 0 6189.5n {h} 6327.5n {h} 6328.5n 0)
Rfb2 fb_bs fb_b 50
Vdp1 dp1_s 0 pwl(0 0 1564.5n 0 1565.5n {h} 1620.5n {h} 1621.5n 0 3189.5n 0 3190.5n {h}
+ 3245.5n {h} 3246.5n 0 4814.5n 0 4815.5n {h} 4870.5n {h} 4871.5n 0 6439.5n 0
+ 6440.5n {h} 6495.5n {h} 6496.5n 0)
Rdp1 dp1_s dp1 50
Vdp1b dp1_bs 0 pwl(0 {h} 1564.5n {h} 1565.5n 0 1620.5n 0 1621.5n {h} 3189.5n {h}
+ 3190.5n 0 3245.5n 0 3246.5n {h} 4814.5n {h} 4815.5n 0 4870.5n 0 4871.5n {h}
+ 6439.5n {h} 6440.5n 0 6495.5n 0 6496.5n {h})
Rdp1b dp1_bs dp1_b 50
* RST holds C1's plates together through the wake
Vr1 rst1_s 0 pwl(0 {h} 1312.5n {h} 1313.5n 0)
Rr1 rst1_s rst1 50
Vr1b rst1_bs 0 pwl(0 0 1312.5n 0 1313.5n {h})
Rr1b rst1_bs rst1_b 50
* the switches not used here stay open
Vlo lo_s 0 0
Rlo lo_s lo 50
Vhi hi_s 0 {h}
Rhi hi_s hi 50
Rr2 lo rst2 1
Rr2b hi rst2_b 1
Rsh lo share 1
Rshb hi share_b 1
Rdm1 lo dm1 1
Rdm1b hi dm1_b 1
Rdp2 lo dp2 1
Rdp2b hi dp2_b 1
Rdm2 lo dm2 1
Rdm2b hi dm2_b 1
Rst lo stb 1
* CMFB phases: 8 MHz, non-overlapping (ph1 in the clock's high half)
Vph1 ph1_s 0 pulse(0 {h} 1n 1n 1n 58n 125n)
Rph1 ph1_s ph1 50
Vph2 ph2_s 0 pulse(0 {h} 64n 1n 1n 58n 125n)
Rph2 ph2_s ph2 50

* ---- gm ratio: a copy with its outputs held at vcm; main inputs and aux gates driven
Iibr vdda ibr 10u
Vim1 rip vcm dc 0 ac 0
Vim2 rin vcm dc 0 ac 0
Xr vdda 0 lo ibr rip rin rop ron vcm lo lo ph1 ph2 ota
Vro1 rop vcm 0
Vro2 ron vcm 0
Vax1 xr.ap vcm dc 0 ac 0
Vax2 xr.an vcm dc 0 ac 0
Rrc xr.vbref xr.cmfb 1g

.save v(xp) v(xn) v(outp) v(outn) v(xota.ap) v(xota.an) v(az) v(ph1) v(ph2)
+ i(vro1) i(vro2)

.control
op
* ---- gm ratio
alter vim1 acmag = 0.5
alter vim2 acmag = 0.5
alter vim2 acphase = 180
ac lin 1 1e3 1e3
let gmm = abs(i(vro1)-i(vro2))
alter vim1 acmag = 0
alter vim2 acmag = 0
alter vax1 acmag = 0.5
alter vax2 acmag = 0.5
alter vax2 acphase = 180
ac lin 1 1e3 1e3
let gma = abs(i(vro1)-i(vro2))
let aux_ratio = gma/ac1.gmm
set aux_ratio = "$&aux_ratio"
* ---- transient: the wake and four conversions
tran 0.1n 6500n 0 0.5n
let vx = v(xp)-v(xn)
let vax = v(xota.ap)-v(xota.an)
meas tran x1 avg vx from=1616n to=1620n
meas tran x2 avg vx from=3241n to=3245n
meas tran x3 avg vx from=4866n to=4870n
meas tran x4 avg vx from=6491n to=6495n
meas tran h1 avg vx from=2812.5n to=2937.5n
meas tran h2 avg vx from=4437.5n to=4562.5n
meas tran h3 avg vx from=6062.5n to=6187.5n
meas tran a1 find vax at=1450n
meas tran a2 find vax at=3075n
meas tran a3 find vax at=4700n
meas tran a4 find vax at=6325n
let az_first_signed_uv = 1e6*x1
let xr = x2
if abs(x3) > abs(xr)
  let xr = x3
end
if abs(x4) > abs(xr)
  let xr = x4
end
let az_rest_signed_uv = 1e6*xr
let az_first_uv = abs(az_first_signed_uv)
let az_rest_uv = abs(az_rest_signed_uv)
let d = abs(x2-x1)
if abs(x3-x1) > d
  let d = abs(x3-x1)
end
if abs(x4-x1) > d
  let d = abs(x4-x1)
end
let az_diff_uv = 1e6*d
let x1_uv = 1e6*x1
let x2_uv = 1e6*x2
let x3_uv = 1e6*x3
let x4_uv = 1e6*x4
let h1_uv = 1e6*h1
let h2_uv = 1e6*h2
let h3_uv = 1e6*h3
let vaux_1_mv = 1000*a1*$aux_ratio
let vaux_2_mv = 1000*a2*$aux_ratio
let vaux_3_mv = 1000*a3*$aux_ratio
let vaux_4_mv = 1000*a4*$aux_ratio
echo "aux_ratio = $aux_ratio"
echo "x1_uv = $&x1_uv"
echo "x2_uv = $&x2_uv"
echo "x3_uv = $&x3_uv"
echo "x4_uv = $&x4_uv"
echo "h1_uv = $&h1_uv"
echo "h2_uv = $&h2_uv"
echo "h3_uv = $&h3_uv"
echo "vaux_1_mv = $&vaux_1_mv"
echo "vaux_2_mv = $&vaux_2_mv"
echo "vaux_3_mv = $&vaux_3_mv"
echo "vaux_4_mv = $&vaux_4_mv"
echo "az_first_signed_uv = $&az_first_signed_uv"
echo "az_rest_signed_uv = $&az_rest_signed_uv"
echo "az_first_uv = $&az_first_uv"
echo "az_rest_uv = $&az_rest_uv"
echo "az_diff_uv = $&az_diff_uv"
.endc
.end
