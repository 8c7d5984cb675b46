* clkgen: clock and phase generator of the converter

* ---- own static gates for the drivers: each MOSFET one instance of the summed
* width of a kit cell's fingers (the kit's 0.65 um nfet and 1.0 um pfet_01v8_hvt
* unit, L = 0.15), so a multi-finger drive costs one device per input and stack
* position; junctions as elsewhere in this block: ad = as = 0.29 W,
* pd = ps = 2 (W + 0.29).
* The pfets stay pfet_01v8_hvt, the kit cells' own pfet, so every drive keeps the
* strength and input threshold that the timing was set with.
.subckt clkgen_inv a y vdd vss wn=0.65 wp=1
* wn, wp: the summed fingers of the kit inverter this replaces (see each instance)
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_inv

.subckt clkgen_nand3 a b c y vdd vss wn=0.65 wp=1
* n stack y - a - b - c - vss as in the kit's nand3 (a next to the output);
* wn, wp: one input's summed fingers (see each instance)
XMna y a s1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb s1 b s2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnc s2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpc y c vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nand3

.subckt clkgen_nand4 a b c d y vdd vss wn=0.65 wp=1
* n stack y - a - b - c - d - vss as in the kit's nand4b (a next to the output)
XMna y a s1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb s1 b s2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnc s2 c s3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnd s3 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpc y c vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpd y d vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nand4

.subckt clkgen_nor2 a b y vdd vss wn=0.65 wp=1
* p stack vdd - a - b - y as in the kit's nor2b (b next to the output)
XMna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMpa s1 a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb y b s1 vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nor2

.subckt clkgen_nor3 a b c y vdd vss wn=0.65 wp=1
* p stack vdd - a - b - c - y as in the kit's nor3 and or3 (c next to the output)
XMna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMpa s1 a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb s2 b s1 vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpc y c s2 vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nor3

.subckt clkgen_a41oi a1 a2 a3 a4 b1 y vdd vss wn=0.65 wp=1
* y = !(a1 & a2 & a3 & a4 | b1), as the kit's a41oi: n stack y - a1 - a2 - a3 - a4
* - vss, b1's nfet across it; the a pfets in parallel from vdd, b1's pfet on to y
XMn1 y a1 s1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMn2 s1 a2 s2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMn3 s2 a3 s3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMn4 s3 a4 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb y b1 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp1 t a1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMp2 t a2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMp3 t a3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMp4 t a4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb y b1 t vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp}
+ pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_a41oi

.subckt clkgen vddd vssd clk pd q qb smp dump_en cand_p cand_m rs_en rst_sel
+ strobe_en hold smp_in smp_in_b smp_cm smp_cm_b az azg ref ref_b fb fb_b rst1 rst1_b
+ rst2 rst2_b share share_b dp1 dp1_b dm1 dm1_b dp2 dp2_b dm2 dm2_b strobe ph1 ph2

* Drives: a logic gate makes the complement (_b) net and an inverter the true net
* from it, so the true net is the later one at turn-off and is the one fed back as
* confirmation. The switch gates load the _b nets about three times the true nets
* (pfet_01v8_lvt 24/0.35 against nfet_01v8_lvt 12/0.15): the gates of the _b nets
* are x4 (x8 on the sampling nets) and the true inverters x4, so every width and gap
* holds at these loads at every corner. fb's gates are four times those: fb_b comes
* from an x12 inverter after its x4 logic gate and an x4 inverter, fb from an x12
* inverter. Every drive of two or more fingers is one of the own gates above with the
* fingers' summed widths (x2: 1.3 / 2.0 um, x4: 2.6 / 4.0 um, x8: 5.2 / 8.0 um, x12:
* 7.8 / 12.0 um, nfet / pfet), stage by stage as the kit's x2 / x4 / x8 / x12 cell of
* that function; a 0.65 / 1.0 um input stage is a kit inv_1, a narrower one (0.42 um)
* an own gate of that width. The latches and single-finger gates stay kit _1 cells.
* Long delays: res_high_po (w = 0.35: 0.93 kohm/um + 0.7 kohm head) into the gate of
* a pfet_01v8 whose source, drain and body sit on vddd. Between 0 V and the inverter's
* threshold that gate is inverted, so C ~ Cox W L, and Cox falls where R rises (tox
* +3.7 % at ss, -3.7 % at ff): measured on a step into R + C + inv_1, this delay
* spreads 1.21:1 over the four corners (29.1 to 35.1 ns), a MIM cap 1.60:1 (33.4 to
* 53.3 ns). That holds only where the resistor corner follows the transistors': at the
* crossings (slow passives with fast transistors and the reverse) R and Cox move
* together, so the strobe's delay also runs through a series pfet (see there).
* Short pads keep res_high_po + MIM (c0 on the node, c1 on vssd).
* An RC node drives one inverter, which restores a sharp edge; the long ones are
* emptied while their window is low (a tristate inverter, or an nfet on the window's
* complement), so every cycle starts from 0 V whatever the last one did.

* ---- power-down: pdb resets the 7 latches and gates hw, fb and smp (fanout 10: x2)
Xpdb pd pdb vddd vssd clkgen_inv wn=1.3 wp=2

* ---- high window base and CMFB clocks
* dumpoff = 1 once all four DUMP drives are low (feedback from the drive nets)
Xdoff dp1 dp2 dm1 dm2 vssd vssd vddd vddd dumpoff sky130_fd_sc_hd__nor4_1
* hw = clk & pdb & dumpoff & !ph2; drives 7 latch gates, 2 RCs, 4 gates: x2.
* As the kit's and4b: 0.42 um input inverter and nand4, then the x2 output stage
Xhwi ph2 ph2n vddd vssd clkgen_inv wn=0.42 wp=0.42
Xhwn ph2n clk pdb dumpoff hwb vddd vssd clkgen_nand4 wn=0.42 wp=0.42
Xhw hwb hw vddd vssd clkgen_inv wn=1.3 wp=2
* ph1 = hw: in clk high, whenever pd = 0; 30 fF of CMFB switches and wire: x2,
* after the kit buf's 0.42 / 0.64 um first stage
Xph1i hw ph1b vddd vssd clkgen_inv wn=0.42 wp=0.64
Xph1 ph1b ph1 vddd vssd clkgen_inv wn=1.3 wp=2
* ph2 = !clk & !ph1 & !pd: waits for ph1 low; hw waits for ph2 low; x2 for 30 fF
Xph2 clk ph1 pd ph2 vddd vssd clkgen_nor3 wn=1.3 wp=2

* ---- latches of the posedge lines: open only while hw = 1 (DUMP confirmed off),
* closed through the low half; reset by pd. Q_N where the complement is used.
Xlde dump_en hw pdb vssd vssd vddd vddd l_de sky130_fd_sc_hd__dlrtp_1
Xlcp cand_p hw pdb vssd vssd vddd vddd l_cp l_cpn sky130_fd_sc_hd__dlrbp_1
Xlcm cand_m hw pdb vssd vssd vddd vddd l_cm l_cmn sky130_fd_sc_hd__dlrbp_1
Xlrs rs_en hw pdb vssd vssd vddd vddd l_rs sky130_fd_sc_hd__dlrtp_1
Xlsl rst_sel hw pdb vssd vssd vddd vddd l_sl l_sln sky130_fd_sc_hd__dlrbp_1
Xlse strobe_en hw pdb vssd vssd vddd vddd l_se sky130_fd_sc_hd__dlrtp_1
Xlho hold hw pdb vssd vssd vddd vddd l_ho l_hon sky130_fd_sc_hd__dlrbp_1

* ---- hw3 = hw delayed: RST starts once the latches have passed the lines, which the
* routed logic changes up to 2.93 ns after the rise (slow corner; clkgen_tb runs them
* at 3.5 ns at every corner). With 43 kohm and the lines at 3.0 ns, hw3 rose only 0.23
* (ff_hot) to 0.35 ns (tt) after the latches' last change, and lines at 5 ns reset the
* last rst_sel's cap; with 75 kohm and the lines at 3.5 ns, 1.58 (ff_hot) to 2.89 ns
* (ss_hot), SHARE giving up about 2 ns.
* l = 80 um: 0.93 kohm/um x 80.25 um + 0.7 kohm head = 75 kohm
XR3 hw n3 vssd sky130_fd_pr__res_high_po w=0.35 l=80
* pfet gate 3 x 4 um (~80 fF in inversion)
XM3 vddd n3 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xd3a n3 vssd vssd vddd vddd hw3n sky130_fd_sc_hd__inv_1
* hw3 feeds the RST-end RC, its reset and both RST gates
Xd3b hw3n vssd vssd vddd vddd hw3 sky130_fd_sc_hd__inv_1

* ---- end of RST: n17b falls ~14 ns after hw3 rises (RST 14.8 to 18.2 ns over the
* corners): >= 12 ns everywhere, and SHARE keeps >= 30 ns (32.9 at ss_hot) of what the
* slow corners leave after hw3 for RST, SHARE and their pads.
* l = 100 um: 0.93 kohm/um x 100.25 um + 0.7 kohm = 94 kohm
XR17 hw3 n17 vssd sky130_fd_pr__res_high_po w=0.35 l=100
* pfet gate 6 x 5.3 um (~220 fF in inversion)
XM17 vddd n17 vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=5.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* empties n17 while hw3 = 0 (A tied high: the output is 0 when enabled)
Xz17 vddd hw3 vssd vssd vddd vddd n17 sky130_fd_sc_hd__einvn_1
Xd17 n17 vssd vssd vddd vddd n17b sky130_fd_sc_hd__inv_1

* ---- strobe time: n35b falls ~35 ns after hw rises, hw ~0.8 ns after clk. The
* charge runs through a pfet in series with the poly resistor: the res_high_po part
* swings with the resistor corner (277 to 370 ohm/sq) whatever the transistors do, the
* pfet part with the transistors (long at ss and hot, short at ff and cold). Where slow
* passives meet fast gates (which open DUMP early) the pfet's share is short, and where
* fast passives meet slow gates it is long. The pfet carries about a quarter of the
* delay (9.3 ns at tt; 6.7 ns at ff_cold_high to 13.0 ns at ss_rc_low): the strobe then
* lands 33.1 (ff_cold_high) to 44.0 ns (ss_hot) after the clock rise over the eight
* corners, 1.33:1, where the resistor alone gave 32.4 to 47.2 ns, 1.46:1; that is
* >= 30 ns after the rise and >= 20 ns before DUMP with about 3 ns to spare at each end.
* pfet 0.7 / 1, gate at vssd, source on hw: Vgs = -vddd once hw is high (~30 kohm at tt)
XP35 n35p vssd hw vddd sky130_fd_pr__pfet_01v8 w=0.7 l=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
* l = 89 um: 0.93 kohm/um x 89.25 um + 0.7 kohm = 84 kohm
XR35 n35p n35 vssd sky130_fd_pr__res_high_po w=0.35 l=89
* pfet gate 10 x 6.9 um (~480 fF in inversion)
XM35 vddd n35 vddd vddd sky130_fd_pr__pfet_01v8 w=10 l=6.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
* empties n35 while hw = 0 (hwb high); off before hw rises, since hwb leads hw
XMz35 n35 hwb vssd vssd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xd35 n35 vssd vssd vddd vddd n35b sky130_fd_sc_hd__inv_1

* ---- RST: rst1 = l_ho | (l_rs & !l_sl & hw3 & n17b); rst2 the same with l_sl.
* an x4 a41oi pulls the ~190 fF complement net; an x4 inverter the ~65 fF true net
Xr1 l_rs l_sln hw3 n17b l_ho rst1_b vddd vssd clkgen_a41oi wn=2.6 wp=4
Xr1i rst1_b rst1 vddd vssd clkgen_inv wn=2.6 wp=4
Xr2 l_rs l_sl hw3 n17b l_ho rst2_b vddd vssd clkgen_a41oi wn=2.6 wp=4
Xr2i rst2_b rst2 vddd vssd clkgen_inv wn=2.6 wp=4

* ---- SHARE: after both RST drives are confirmed low, plus a 1.4 ns pad
Xrso rst1 rst2 vssd vssd vddd vddd rsany sky130_fd_sc_hd__or2_1
* pad RC = 35 kohm x 75 fF (MIM + inverter) = 2.6 ns: 1.4 ns to the inverter's
* threshold, >= 1 ns at ff_hot. l = 37 um: 0.93 kohm/um x 37.25 um + 0.7 kohm = 35 kohm
XRrs rsany nrs vssd sky130_fd_pr__res_high_po w=0.35 l=37
* 6 x 6 um: 2 fF/um2 x 6.15^2 um2 = 76 fF
XCrs nrs vssd sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xdrs nrs vssd vssd vddd vddd rsoff sky130_fd_sc_hd__inv_1
* share = hw & !n17b & l_rs & rsoff; an x4 nand4 for the ~190 fF complement net,
* after a kit inv_1 (the kit nand4b's own 0.65 / 1.0 um input stage)
Xshn n17b vssd vssd vddd vddd n17i sky130_fd_sc_hd__inv_1
Xsh n17i hw l_rs rsoff share_b vddd vssd clkgen_nand4 wn=2.6 wp=4
Xshi share_b share vddd vssd clkgen_inv wn=2.6 wp=4

* ---- strobe = hw & !n35b & l_se: rises ~33 ns after hw, falls at the clk fall;
* an x2 and3b drives the comparator's clock input (~30 fF estimate): as the kit's,
* 0.42 um input inverter and nand3, then the x2 output stage
Xsti n35b n35i vddd vssd clkgen_inv wn=0.42 wp=0.42
Xstn n35i hw l_se stb vddd vssd clkgen_nand3 wn=0.42 wp=0.42
Xst stb strobe vddd vssd clkgen_inv wn=1.3 wp=2

* ---- DUMP: low window after share, rst1/2 and strobe are confirmed low + pad
Xsro share rst1 rst2 strobe vssd vssd vddd vddd hsany sky130_fd_sc_hd__or4_1
* pad as above: 35 kohm x 76 fF
XRsr hsany nsr vssd sky130_fd_pr__res_high_po w=0.35 l=37
XCsr nsr vssd sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xdsr nsr vssd vssd vddd vddd hsoff sky130_fd_sc_hd__inv_1
* lwd = !clk & hsoff & l_de: feeds four x4 nand3 inputs (~40 fF): x4 output stage
* after the kit and3b's 0.42 um input inverter and 0.65 / 1.0 um nand3
Xlwi clk clkn vddd vssd clkgen_inv wn=0.42 wp=0.42
Xlwn clkn hsoff l_de lwdb vddd vssd clkgen_nand3 wn=0.65 wp=1
Xlw lwdb lwd vddd vssd clkgen_inv wn=2.6 wp=4
* q picks cand_p's cap, qb cand_m's (l_cp = 0: C1, 1: C2); an x4 nand3 for the ~190 fF
* complement net, an x4 inverter for the true net
Xdp1 lwd q l_cpn dp1_b vddd vssd clkgen_nand3 wn=2.6 wp=4
Xdp1i dp1_b dp1 vddd vssd clkgen_inv wn=2.6 wp=4
Xdp2 lwd q l_cp dp2_b vddd vssd clkgen_nand3 wn=2.6 wp=4
Xdp2i dp2_b dp2 vddd vssd clkgen_inv wn=2.6 wp=4
Xdm1 lwd qb l_cmn dm1_b vddd vssd clkgen_nand3 wn=2.6 wp=4
Xdm1i dm1_b dm1 vddd vssd clkgen_inv wn=2.6 wp=4
Xdm2 lwd qb l_cm dm2_b vddd vssd clkgen_nand3 wn=2.6 wp=4
Xdm2i dm2_b dm2 vddd vssd clkgen_inv wn=2.6 wp=4

* ---- fb: closes when smp = 0, pd = 0 and both smp_in and azg are confirmed low + pad,
* so the outer plates leave vin and the main gates are back on the summing nodes before
* Ci closes around the OTA. It stays closed through the wake hold, so Ci sits between
* the preset outputs and the summing plates at vcm and holds no charge when the hold
* ends (an open fb let the outer plates float and kicked the summing nodes to 0.3 V).
* azg is high through the hold too, so its interlock is masked while l_ho is high and
* for ~7 ns after it falls (hod), longer than azg takes to fall after the hold (its
* gates) and than smp_cm takes (pad 3 + gates, ~2 ns), which smp_in's source also waits
* out (see there): l = 37 um, 35 kohm x 12 x 12 um MIM (295 fF): 0.7 RC = 7 ns at tt,
* >= 5 ns at ff_hot
XRho l_ho nho vssd sky130_fd_pr__res_high_po w=0.35 l=37
XCho nho vssd sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xdho nho vssd vssd vddd vddd hodn sky130_fd_sc_hd__inv_1
* sianz = smp_in | (azg & !l_ho & !hod)
Xsio azg l_hon hodn smp_in vssd vssd vddd vddd sianz sky130_fd_sc_hd__a31o_1
XRsi sianz nsi vssd sky130_fd_pr__res_high_po w=0.35 l=37
XCsi nsi vssd sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xdsi nsi vssd vssd vddd vddd sioff sky130_fd_sc_hd__inv_1
* fb_b = !(!smp & pdb & sioff). The fb gates are four times a plate gate (nfet_01v8_lvt
* 48/0.15, pfet_01v8_lvt 96/0.35: a plate gate's resistance in series with each 8 pF Ci
* put a pole near the hold loop's crossover), so fb_b and fb carry four times the gate
* load of the other plate drives. With the x4 drives of those, fb_b's rise at fb's
* opening took 794 ps (10-90 %) at ss_cold against 304 ps with the plate-sized gates
* (clkgen_tb, scratch copy, first SMP). x12 output stages bring every edge back to or
* under its old time; x16 only made them faster. The x4 nand3 stays, so smp, pdb and
* sioff keep the loads their timing was set with, and two inverters follow it: fb_b is
* still the logic's complement and fb the true net made from it. The kit inv_1 before
* it is the kit nand3b's own 0.65 / 1.0 um input stage.
Xfbn smp vssd vssd vddd vddd smpn sky130_fd_sc_hd__inv_1
Xfb smpn pdb sioff fbg_b vddd vssd clkgen_nand3 wn=2.6 wp=4
* x4 into the x12's ~20 fF input
Xfbp fbg_b fbg vddd vssd clkgen_inv wn=2.6 wp=4
* x12 (kit inv_12 fingers): fb_b's rise at the opening 244 ps at tt, 294 ps at ss_cold,
* 283 ps at ss_hot, 281 ps at ff_hot (was 238, 304, 280, 328 ps); its fall at the closing
* 100 to 156 ps (was 308 to 441 ps through the nand3's stack) (clkgen_tb, scratch copy)
Xfbb fbg fb_b vddd vssd clkgen_inv wn=7.8 wp=12
* x12: fb's fall at the opening 82 ps at tt, 94 ps at ss_cold, 102 ps at ss_hot, 86 ps
* at ff_hot (was 87, 100, 112, 94 ps); its rise at the closing 151 to 179 ps (was 196 to
* 253 ps); it still crosses mid-rail 61 to 100 ps after fb_b at the opening, so smp_g's
* wait on fb low covers both gates (clkgen_tb, scratch copy, the four corners)
Xfbi fb_b fb vddd vssd clkgen_inv wn=7.8 wp=12

* ---- SMP drives: smp_g = smp & pdb & fb confirmed low
* x2 and3b as the kit's: 0.42 um input inverter and nand3, x2 output stage
Xsgi fb fbn vddd vssd clkgen_inv wn=0.42 wp=0.42
Xsgn fbn smp pdb smp_gb vddd vssd clkgen_nand3 wn=0.42 wp=0.42
Xsg smp_gb smp_g vddd vssd clkgen_inv wn=1.3 wp=2
* End of SMP, each step >= 1 ns after the one before: az opens with smp_g; azg falls
* a pad later (the main gates rejoin the summing nodes while smp_cm still holds them at
* vcm); smp_cm opens once azg is confirmed low plus a pad; smp_in and ref open once
* smp_cm is confirmed open plus a pad; fb closes once smp_in and azg are confirmed low.
* Start: fb opens first (smp_g waits for it), az and azg rise with smp_g, smp_cm a pad
* later, smp_in and ref a pad after that. az, azg and smp_cm stay on through the hold.
* clkgen_tb over tt, ss_cold, ss_hot, ff_hot: az to azg 2.09 to 4.45 ns, azg to smp_cm
* 2.84 to 4.88 ns, smp_cm to smp_in 2.62 to 4.77 ns (least at ff_hot, most at ss_cold).
* az: or2_1 for 30 fF (x1: azg, x4, rises ahead of it)
Xaz smp_g l_ho vssd vssd vddd vddd az sky130_fd_sc_hd__or2_1
* pad 1: s1 follows smp_g by 1.4 ns (>= 1 ns at ff_hot); 35 kohm x 76 fF
XRs1 smp_g ns1 vssd sky130_fd_pr__res_high_po w=0.35 l=37
XCs1 ns1 vssd sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xds1 ns1 vssd vssd vddd vddd s1n sky130_fd_sc_hd__inv_1
* s1 (smp_g after pad 1) into azg's nor3 and smp_in's source
Xcmn s1n vssd vssd vddd vddd s1 sky130_fd_sc_hd__inv_1
* azg = smp_g | l_ho | s1: rises with smp_g, ahead of az (two pads before smp_in
* closes, so the outer plates' slew to vin never reaches the main gates); falls with
* s1, pad 1 after az; on through hold; ~40 fF with the OTA's decode inverter: x4
* output stage after the kit or3's 0.65 / 1.0 um nor3, so that it rises ahead of az
* (or2_1, 30 fF; the same gate depth)
Xazgn smp_g l_ho s1 azgb vddd vssd clkgen_nor3 wn=0.65 wp=1
Xazg azgb azg vddd vssd clkgen_inv wn=2.6 wp=4
* pad 3: azd follows azg (its one true net, so azg confirmed low) by 1.4 ns; 35 kohm
* x 76 fF, then two kit inv_1
XRs3 azg ns3 vssd sky130_fd_pr__res_high_po w=0.35 l=37
XCs3 ns3 vssd sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xds3 ns3 vssd vssd vddd vddd azdn sky130_fd_sc_hd__inv_1
Xds3b azdn vssd vssd vddd vddd azd sky130_fd_sc_hd__inv_1
* smp_cm_b = !(azd | l_ho); an x4 nor2 for the ~370 fF complement net, an x4
* inverter for the ~120 fF true net
Xcm l_ho azd smp_cm_b vddd vssd clkgen_nor2 wn=2.6 wp=4
Xcmi smp_cm_b smp_cm vddd vssd clkgen_inv wn=2.6 wp=4
* cmany = smp_cm | !smp_cm_b: either gate of the smp_cm switches still on
Xcma smp_cm smp_cm_b vssd vssd vddd vddd cmany sky130_fd_sc_hd__or2b_1
* smp_in's source p = s1 | (cmany & !l_ho & !hod): rises with s1; at the end s1 has
* fallen and p waits for smp_cm confirmed open; in the hold (and for hod after it,
* while smp_cm is still on) it follows s1 alone, so smp_in stays open. a31oi gives !p.
Xsip cmany l_hon hodn s1 vssd vssd vddd vddd s2in sky130_fd_sc_hd__a31oi_1
* pad 2: smp_in and ref follow p by 1.4 ns plus their drives; 35 kohm x 76 fF, as
* the others now that p waits for smp_cm confirmed open (57 kohm when it raced smp_cm's
* turn-off from pad 1). l = 37 um: 0.93 kohm/um x 37.25 um + 0.7 kohm = 35 kohm
XRs2 s2in ns2 vssd sky130_fd_pr__res_high_po w=0.35 l=37
XCs2 ns2 vssd sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* x2: s2 feeds the x8 and x4 inverters (~30 fF)
Xds2 ns2 s2 vddd vssd clkgen_inv wn=1.3 wp=2
* smp_in: ~370 fF complement net (x8), ~120 fF true net (x4)
Xsib s2 smp_in_b vddd vssd clkgen_inv wn=5.2 wp=8
Xsii smp_in_b smp_in vddd vssd clkgen_inv wn=2.6 wp=4
* ref: C1 and C2 to the references while smp_in samples; ~130 fF complement net
* (x4), ~40 fF true net (x2)
Xrfb s2 ref_b vddd vssd clkgen_inv wn=2.6 wp=4
Xrfi ref_b ref vddd vssd clkgen_inv wn=1.3 wp=2

* ---- wire load estimates (removed once drawn): 10 fF on each drive and on hw
Cw_smp_in smp_in vssd 10f
Cw_smp_in_b smp_in_b vssd 10f
Cw_smp_cm smp_cm vssd 10f
Cw_smp_cm_b smp_cm_b vssd 10f
Cw_az az vssd 10f
Cw_azg azg vssd 10f
Cw_ref ref vssd 10f
Cw_ref_b ref_b vssd 10f
Cw_fb fb vssd 10f
Cw_fb_b fb_b vssd 10f
Cw_rst1 rst1 vssd 10f
Cw_rst1_b rst1_b vssd 10f
Cw_rst2 rst2 vssd 10f
Cw_rst2_b rst2_b vssd 10f
Cw_share share vssd 10f
Cw_share_b share_b vssd 10f
Cw_dp1 dp1 vssd 10f
Cw_dp1_b dp1_b vssd 10f
Cw_dm1 dm1 vssd 10f
Cw_dm1_b dm1_b vssd 10f
Cw_dp2 dp2 vssd 10f
Cw_dp2_b dp2_b vssd 10f
Cw_dm2 dm2 vssd 10f
Cw_dm2_b dm2_b vssd 10f
Cw_strobe strobe vssd 10f
Cw_ph1 ph1 vssd 10f
Cw_ph2 ph2 vssd 10f
Cw_hw hw vssd 10f
.ends clkgen
