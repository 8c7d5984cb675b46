* comparator: resistively loaded preamplifier, StrongARM latch and SR latch.
* q = 1 when inp > inn. clk = 1 evaluates, clk = 0 resets the StrongARM; the SR latch
* holds q/qb from one evaluation to the next.
*
* Preamp: NMOS low-Vt pair (CM 0.9 V in, outputs ~1.2 V), 17 kohm poly loads, gain
* 7.4 to 8.2 over corners; its outputs carry the latch gates plus a MIM cap that limits
* the preamp's noise band (input-referred ~ sqrt(2kT*gamma/(C*gain)), ~70 uV), with a
* time constant of ~7 ns: a 1 V input step is forgotten within ~60 ns, before the
* next strobe. Its tail is a 7:1 copy of the 10 uA that the bias block sources into
* ib, ended here in the diode Mb.
* Latch: the StrongARM pair integrates its input on the x nodes for T_int ~ 0.75 ns
* (tt) before the cross-coupled pair regenerates; its noise, ~4kT*gamma/(gm*T_int) at
* its input, is divided by the preamp gain (~30 uV at the comparator input).
* Decision for 100 uV: ~2.5 ns from the strobe (tt), ~4.2 ns at ss_hot.
* Power: 65 uA from vdda at tt (118 uW), nearly all of it the preamp's tail.
* Power-down (pd = 1): the PMOS head switch cuts the preamp (ib is 0 then as well);
* the StrongARM draws nothing while clk is low (the strobe stops low in power-down),
* and pd clears the SR latch (q = 0): ~2 nA from vdda at ff_hot.
.subckt comparator vdda vssa pd ib inp inn clk q qb

* --- bias: ib ends in Mb; L = 1 for a mirror accurate to a few % at 0.25 V of Vds
XMb ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail, 7 repeated units = 70 uA (35 uA a side: gm ~ 0.55 mS, within 0.2 mW)
XMt1 tl ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2 tl ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt3 tl ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt4 tl ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt5 tl ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt6 tl ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt7 tl ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- preamp
* pair: low-Vt so the tail keeps ~0.25 V of Vds at 0.9 V CM; W/L = 20, moderate
* inversion (gm/Id ~ 14); L = 0.5 for matching and lower 1/f noise. Load on the OTA
* outputs: ~50 fF a side for a differential input (Cgd by Miller), ~10 fF common mode
XM1 pon inp tl vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 pop inn tl vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* loads: 17 kohm (0.69 um wide), 0.6 V of drop at 35 uA, gain ~ 8; resistive, so the
* preamp leaves overdrive in a few RC, with no slewing node
XRl1 vtop pon vssa sky130_fd_pr__res_high_po w=0.69 l=37
XRl2 vtop pop vssa sky130_fd_pr__res_high_po w=0.69 l=37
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
* side on the preamp (part of its band limit); sigma(Vt) ~ 2-3 mV, ~0.3 mV at the
* comparator input (a pure offset)
XMl1 xa pop ls vssa sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMl2 xb pon ls vssa sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
* integration caps on the x nodes: 4.5 x 4.5 um MIM, ~40 fF each (T_int ~ 0.75 ns)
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
