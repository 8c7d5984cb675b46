* bias: current reference, a PTAT beta multiplier and a CTAT Vgs/R loop summed at the outputs
.subckt bias vdda vssa pd ib_ota ib_cmp

* Loop A (PTAT): Mn1 (one unit, diode) and Mn2 (four units over Rs) in weak inversion, so
* IA = n*VT*ln(4)/Rs (4.1 uA at tt) follows T/R, not 1/(mu*Cox*R^2) as in moderate
* inversion. Loop B (CTAT): MB2 holds Vgs(MB1) across Rb, IB = Vgs(MB1)/Rb (6.6 uA at tt);
* the slow corner's higher Vt offsets Rb's high corner. Each output sums a vgp copy
* (35.79/40 of loop A's mirror) and a vgq copy (53.49/40 of loop B's): the weights cancel
* the temperature drifts, and Rs's and Rb's +/-14 % corner as far as a sum of two 1/R
* currents can (ss_rc_low and ss_hot differ by R alone, 14.4 against 10.6 uA).
* pd = 1 opens a PMOS switch at the head of every branch (no gate is parked, the lines
* float, so nothing slews from a rail at the release) and cuts the start-up pull-up.

* --- power-down switches, L = 0.5 for low off-leakage at ff_hot; W scaled with each
* branch's current (about 0.3 to 0.6 uA/um) so their drops (a few mV) match in the mirrors
XMswa sa pd vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMswb sb pd vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMswf sf pd vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMswe se pd vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMswi si pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswo so pd vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMswc sc pd vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* --- loop A: PMOS mirror W/L = 20 for a low Vov; L = 2, as every mirror copy here, for
* matching of the two outputs (ib_cmp within 1.5 % of ib_ota over five mismatch samples)
XMpa pa vgp sa vdda sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMpb pb vgp sb vdda sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* cascodes: W/L = 40; Rc * IA (0.13 to 0.26 V) sets every mirror's Vsd (0.16 to 0.29 V)
* above its Vdsat
XMca vgp vgc pa vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcb nb vgc pb vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Rc: ~45 kohm (0.35 um wide, 45 um long)
XRc vgp vgc vssa sky130_fd_pr__res_high_po w=0.35 l=45
* NMOS pair: unit W/L = 20/0.5 puts 4 uA in weak inversion; ratio 4 by repeated units
XMn1 nb nb vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMn2a vgc nb ns vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMn2b vgc nb ns vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMn2c vgc nb ns vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMn2d vgc nb ns vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Rs sets IA: ~12 kohm, n*VT*ln(4) ~ 48 mV at tt
XRs ns vssa vssa sky130_fd_pr__res_high_po w=0.69 l=24

* --- start-up of loop A (loop B starts from loop A's feed into d1)
* Ms1a/b: two long PMOS in series, ~0.3 uA pull-up; gate = pd so it is cut in power-down.
* W = 0.5, not 0.42: the kit's pfet bin at 0.42 x 20 has a negative Pclm at ss
XMs1a s1 pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs1b vst pd s1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Ms2: senses nb; at nb ~ 0.5 V it sinks far more than Ms1 gives, vst < 0.1 V
XMs2 vst nb vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Ms3: the kick, PMOS gate line into the NMOS diode while vst is high
XMs3 vgp vst nb vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Ms4: holds vst low in power-down (no floating gate on Ms3)
XMs4 vst pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- loop B: the threshold-referenced loop, IB = Vgs(MB1)/Rb; MB2 follows d1 and holds
* g at Vgs(MB1), the lvt mirror returns IB to MB1. lvt PMOS: their Vsg (0.77 V at
* ss_cold) leaves MB2 0.29 V of Vds above g at 1.71 V, where a standard-Vt diode (1.2 V)
* would leave none
XMpe vgq vgq se vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMpf d1 vgq sf vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* MB1: W/L = 20 keeps it near weak inversion, Vgs ~ 0.6 V at tt, about -0.7 mV/K
XMb1 d1 g vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* MB2: the follower; wide for a small Vgs
XMb2 vgq d1 g vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Rb: ~90 kohm (0.35 um wide, 90 um long)
XRb g vssa vssa sky130_fd_pr__res_high_po w=0.35 l=90
* MPi: a small copy of loop A into d1 (0.6 to 0.9 uA), so loop B cannot rest at zero
* current; it starts with loop A
XMpi d1 vgp si vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- outputs: a vgp copy and a vgq copy in parallel (widths tuned over the eight corners of
* the locked set and the crossings), one cascode on vgc at the summed current; each output
* moves < 0.45 % from 0.4 V to vdda - 0.4 V
XMpoa po vgp so vdda sky130_fd_pr__pfet_01v8 w=35.79 l=2 ad=10.3791 as=10.3791 pd=72.16 ps=72.16
XMpob po vgq so vdda sky130_fd_pr__pfet_01v8_lvt w=53.49 l=2 ad=15.5121 as=15.5121 pd=107.56 ps=107.56
XMco ib_ota vgc po vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMpca pc vgp sc vdda sky130_fd_pr__pfet_01v8 w=35.79 l=2 ad=10.3791 as=10.3791 pd=72.16 ps=72.16
XMpcb pc vgq sc vdda sky130_fd_pr__pfet_01v8_lvt w=53.49 l=2 ad=15.5121 as=15.5121 pd=107.56 ps=107.56
XMcc ib_cmp vgc pc vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* wire load estimates: gate lines 30 fF each, outputs 50 fF each (run to the OTA and
* comparator)
Cw_gp vgp vssa 30f
Cw_gc vgc vssa 30f
Cw_gq vgq vssa 30f
Cw_nb nb vssa 20f
Cw_o ib_ota vssa 50f
Cw_c ib_cmp vssa 50f
.ends bias
