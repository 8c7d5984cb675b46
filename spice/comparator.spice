* comparator: resistively loaded preamplifier, StrongARM latch and SR latch.
* q = 1 when inp > inn. clk = 1 evaluates, clk = 0 resets the StrongARM; the SR latch
* holds q/qb from one evaluation to the next.
*
* Preamp: NMOS standard-Vt pair sized for offset (CM 0.9 V in, outputs ~1.0 to 1.2 V),
* 17 kohm poly loads, gain 10.6 to 13.7 over corners (cmp_noise gain_pre); its outputs
* carry the latch gates plus a MIM cap that limits the preamp's noise band
* (input-referred ~ sqrt(2kT*gamma/(C*gain))), with a time constant of 8.3 ns at tt and
* 11.0 ns at ss_hot (.ac, scratch runs): of a 1 V input step 96 ns before a strobe,
* ~0.4 uV input-referred is left at tt and ~10 uV at ss_hot (the preamp's output read at
* the strobe in a scratch copy of cmp_tran). Its tail is a 7:1 copy of the 10 uA that the
* bias block sources into ib, ended here in the diode Mb.
* Offset, input-referred sigma from the kit's mismatch (nfet_01v8: Vt sigma 3.36 mV*um
* /sqrt(W*L) a device, times the model's geometry factor, 1.04 at 60/0.75 and 1.18 at
* 16/0.3; nfet_01v8_lvt 5.46 mV*um/sqrt(W*L); res_high_po 2.06 %/sqrt(W*L) on the body
* and 6.3 %/sqrt(W) on each head): the pair 0.74 mV, the loads 0.15 mV (their 0.30 %
* difference times Id/gm = 50 mV), the StrongARM pair 0.21 mV (2.56 mV over the
* preamp's gain of 12), the rest of the latch ~0.1 mV: 0.79 mV (1.6 LSB) in all,
* against 3.5 mV for the low-Vt 10/0.5 pair that preceded it. model/decks/cmp_offset.sp
* at tt over 30 fixed seeds (1 to 30, scratch runs of the deck) read a standard
* deviation of 0.83 mV, and 4.15 mV with the low-Vt pair.
* Latch: the StrongARM pair integrates its input on the x nodes for T_int ~ 0.8 ns
* (tt) before the cross-coupled pair regenerates; its noise, ~4kT*gamma/(gm*T_int) at
* its input, is divided by the preamp gain (~17 uV at the comparator input).
* Decision for 100 uV: 2.5 ns from the strobe at tt, 4.2 ns at ss_hot (cmp_tran).
* Power: 82 uA from vdda at tt (cmp_tran i_ua, 0.15 mW), nearly all of it the preamp's
* tail.
* Input load on the OTA's outputs: ~265 fF a side differential, ~110 fF common mode
* (below); the earlier low-Vt 10/0.5 pair presented ~50 and ~10 fF.
* Power-down (pd = 1): the PMOS head switch cuts the preamp (ib is 0 then as well);
* the StrongARM draws nothing while clk is low (the strobe stops low in power-down),
* and pd clears the SR latch (q = 0): a few nA from vdda at ff_hot.
.subckt comparator vdda vssa pd ib inp inn clk q qb

* --- bias: ib ends in Mb; L = 1 for a mirror accurate to a few %; W = 8 (W/L = 8,
* moderate inversion) so the tail units stay saturated at the 0.18 V of Vds that the
* standard-Vt pair leaves them at ss_cold (0.27 V at ff_hot)
XMb ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail, 7 repeated units = 70 uA (35 uA a side: gm ~ 0.7 mS at tt, within 0.25 mW)
XMt1 tl ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMt2 tl ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMt3 tl ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMt4 tl ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMt5 tl ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMt6 tl ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMt7 tl ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* --- preamp
* pair: the offset sets its area. Its Vt difference is the comparator's offset, sigma =
* 1.04*3.36 mV*sqrt(2/(W*L)): W*L = 45 um2 a device gives 0.74 mV. Standard Vt, since the
* low-Vt device's A of 5.46 mV*um would need 2.6 times the area, and the area is the
* OTA's load. W/L = 80 (weak to moderate inversion, gm/Id ~ 17 to 23 over corners) keeps
* Vgs low enough for the tail at 0.9 V CM and raises the gain, which shrinks the loads'
* and the latch's shares. Load on the OTA outputs (.ac at 1 MHz, scratch run, tt):
* ~265 fF a side for a differential input, ~110 fF common mode (mostly the gate's own
* capacitance, ~180 fF; the common mode sees Cgb in weak inversion). That load slows
* the OTA's DUMP at ss_cold, whose settling is at its edge: dump_match read 0.0111 %
* there (benches/dump.sp; 0.0075 % with the low-Vt pair), over the 0.01 % of its row
* (open). Smaller pairs at the same clamp, scratch runs at ss_cold: 36/0.75 (163 fF,
* sigma 0.95 mV for the pair alone) 0.0097 %, 45/0.75 (202 fF) 0.0100 %; the earlier
* comparator with 215 fF of linear capacitance added a side 0.0103 %.
XM1 pon inp tl vssa sky130_fd_pr__nfet_01v8 w=60 l=0.75 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM2 pop inn tl vssa sky130_fd_pr__nfet_01v8 w=60 l=0.75 ad=17.4 as=17.4 pd=120.58 ps=120.58
* Miller neutralisation: each input also sees the opposite output through a device of
* half the pair's width with drain and source tied (off: the opposite output rises
* with its gate), whose two overlaps equal the pair's Cgd (14.8 fF at tt, 14.3 at
* ss_cold, 15.4 at ff_hot, for pair and dummy alike). The differential input then sees
* 2 Cgd in place of Cgd*(1 + gain): ~265 fF a side against ~430 fF without (scratch
* .ac runs, tt). Their gates' charge also cancels the pair's kickback on the inputs.
XMn1 pop inp pop vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMn2 pon inn pon vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
* loads: 17 kohm (1.41 um wide: four times the area of 0.69 um, so their mismatch
* sigma, 0.21 % each, is half), 0.6 V of drop at 35 uA; resistive, so the preamp leaves
* overdrive in a few RC, with no slewing node. Their length sets the outputs' common
* mode, and that the latch's speed: 0.97 V at ss_hot (op, scratch run); 77 um put it at
* 0.92 V and the 100 uV decision at 4.7 ns at ss_hot (cmp_tran, scratch run)
XRl1 vtop pon vssa sky130_fd_pr__res_high_po w=1.41 l=72
XRl2 vtop pop vssa sky130_fd_pr__res_high_po w=1.41 l=72
* clamp: low-Vt PMOS diodes both ways between the outputs hold their difference near
* 0.5 V. Unclamped, a full-scale input drops 70 uA*17 kohm (1.2 to 1.4 V) on one load,
* the on device's drain falls to its source and it enters triode; its whole gate
* (~370 fF) then couples the slow settling of its drain and the tail node into the
* OTA's output at the end of a 1 V DUMP: dump_match at ss_hot read 0.0346 % against
* 0.00034 % with the low-Vt pair (benches/dump.sp, scratch runs); clamped, 0.0030 %.
* At the small inputs that decisions turn on they are off (Vds = Vgs = the output
* difference, mV): no part of the gain, the noise or the offset at balance (cmp_noise
* gain_pre 2 % lower at ff_hot, from their leakage).
XMc1 pon pon pop vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc2 pop pop pon vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* head switch: cuts the preamp in power-down; 20 mV drop at 70 uA (common mode only)
XMsw vtop pd vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* band limit: 10 x 10 um MIM (200 fF) between the outputs, 400 fF for the difference;
* with the latch gates, RC ~ 7 ns (noise ~70 uV instead of ~200 uV with the gates alone)
XCbw pon pop sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* --- StrongARM latch (reset high while clk = 0)
* Its input noise ~ 4kT*gamma/((gm/Id)*Cx*dV) does not depend on the tail current, only
* on the x-node capacitance Cx and on gm/Id: so the x nodes carry MIM caps and the pair
* runs in moderate inversion; the tail current then sets the speed alone.
* tail: W/L = 1/0.5, ~150 uA at the start of evaluation (clk = vdd), ~75 uA a side
XMl0 ls clk vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair: W/L = 16/0.3, 1.4 uA per square at 75 uA (moderate inversion); ~45 fF a
* side on the preamp (part of its band limit); sigma(Vt) 1.8 mV a device, 2.6 mV for the
* pair, ~0.21 mV at the comparator input through the preamp's gain (a pure offset; over
* five fixed-seed samples with only this pair's mismatch on, cmp_offset read 0.12 mV rms
* with the low-Vt 10/0.5 preamp pair, whose gain was 8.9)
XMl1 xa pop ls vssa sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMl2 xb pon ls vssa sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
* integration caps on the x nodes: 4.5 x 4.5 um MIM, ~40 fF each (T_int ~ 0.8 ns at tt,
* cmp_noise)
XCxa xa vssa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCxb xb vssa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* cross-coupled pair: NMOS W = 2, PMOS W = 2, min L: small next to Cx, fast regeneration
XMl3 la lb xa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl4 lb la xb vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl5 la lb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl6 lb la vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset: outputs and x nodes to vdda, so no decision leaves memory; W = 1 restores
* ~60 fF in well under 1 ns of the 63 ns reset
XMr1 la clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2 lb clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr3 xa clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr4 xb clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- output: inverters, then a NOR SR latch. The StrongARM outputs see only inverter
* inputs, whose load is the same every cycle (their outputs are always low in reset);
* a NAND latch straight on la/lb loads them by a q-dependent gate charge, which makes
* the latch repeat its last decision (hysteresis above 0.6 mV).
Xia la vssa vssa vdda vdda sa sky130_fd_sc_hd__inv_1
Xib lb vssa vssa vdda vdda sb sky130_fd_sc_hd__inv_1
* sa rises when inp > inn and sets q; sa = sb = 0 (reset) holds q and qb. pd forces
* q = 0: a symmetric latch left without a strobe can rest metastable (both NOR gates
* half on, ~45 uA at ff_hot), as the operating point of a power-down run found it
Xn1 sb qb pd vssa vssa vdda vdda q sky130_fd_sc_hd__nor3_1
Xn2 sa q vssa vssa vdda vdda qb sky130_fd_sc_hd__nor2_1

* wire load estimates (removed once drawn)
Cw_pon pon vssa 10f
Cw_pop pop vssa 10f
Cw_la la vssa 3f
Cw_lb lb vssa 3f
Cw_tl tl vssa 5f
.ends comparator
