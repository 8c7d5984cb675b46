* clkgen: clock and phase generator of the converter. From the 8 MHz clk, the
* selector's line sets and the comparator's q/qb it makes every switch drive of the
* capacitor core (true and complement for transmission gates), the OTA's az and CMFB
* clocks ph1/ph2, and the comparator's strobe. Kit standard cells only, with kit
* res_high_po + cap_mim_m3_1 RC delays where a delay is longer than a few gates.
*
* Ports: vddd vssd clk pd q qb
*        smp dump_en cand_p cand_m rs_en rst_sel strobe_en hold        (selector lines)
*        smp_in smp_in_b smp_cm smp_cm_b az ref ref_b fb fb_b rst1 rst1_b
*        rst2 rst2_b share share_b dp1 dp1_b dm1 dm1_b dp2 dp2_b dm2 dm2_b
*        strobe ph1 ph2                                               (drives)
*
* Timing (clk high = 62.5 ns):
*   hw  high window base = clk & !pd & DUMP drives confirmed low & ph2 low.
*       The posedge lines pass through latches open only while hw = 1.
*   hw3 = hw + 3 ns (RC): RST starts; the latches have settled by then.
*   RST ends 15.5 ns after hw3 (RC from hw3); SHARE starts after RST is confirmed
*   low plus a 1.4 ns RC pad, ends at the clk fall.
*   strobe rises 35 ns after the clk rise (RC from hw), falls with hw.
*   DUMP (low window) = !clk & share, rst1/2, strobe confirmed low + 1.4 ns pad,
*   gated by the latched dump_en; q/qb pick one of the four drives.
*   SMP end: az opens, then smp_cm (+1.4 ns pad), then smp_in and ref (+1.4 ns),
*   then fb closes once smp_in is confirmed low (+1.4 ns). SMP start: fb opens
*   first; the SMP drives close only once fb is confirmed low. fb is also closed
*   through the wake hold (hold = 1), so Ci holds no charge when the hold ends.
*   pd = 1: every latch is reset and every drive is inactive.
* Drives: a logic gate makes the complement (_b) net, a kit inverter the true net, so
* the true net is the later one at turn-off and is the one fed back as confirmation.
* RC delays: R = res_high_po w=0.35 (~0.93 kohm/um + 0.7 kohm head); C = MIM,
* 2 fF/um2, top plate (c0) on the delay node, bottom plate (c1) on vssd. An RC node
* drives one inverter, which restores a sharp edge; the long ones (17, 35 ns) are
* emptied by a tristate inverter while their window is low, so every cycle starts
* from 0 V whatever the last one did.
* Bench: cd /work/main && signoff sim CONFIG clkgen_tb --corner tt  (benches/clkgen_tb.sp)

.subckt clkgen vddd vssd clk pd q qb smp dump_en cand_p cand_m rs_en rst_sel
+ strobe_en hold smp_in smp_in_b smp_cm smp_cm_b az ref ref_b fb fb_b rst1 rst1_b
+ rst2 rst2_b share share_b dp1 dp1_b dm1 dm1_b dp2 dp2_b dm2 dm2_b strobe ph1 ph2

* ---- power-down: pdb resets the 7 latches and gates hw, fb and smp (fanout 10: x2)
Xpdb pd vssd vssd vddd vddd pdb sky130_fd_sc_hd__inv_2

* ---- high window base and CMFB clocks
* dumpoff = 1 once all four DUMP drives are low (feedback from the drive nets)
Xdoff dp1 dp2 dm1 dm2 vssd vssd vddd vddd dumpoff sky130_fd_sc_hd__nor4_1
* hw = clk & pdb & dumpoff & !ph2; drives 7 latch gates, 2 RCs, 4 gates: x2
Xhw ph2 clk pdb dumpoff vssd vssd vddd vddd hw sky130_fd_sc_hd__and4b_2
* ph1 = hw: in clk high, whenever pd = 0; 30 fF of CMFB switches and wire: x2
Xph1 hw vssd vssd vddd vddd ph1 sky130_fd_sc_hd__buf_2
* ph2 = !clk & !ph1 & !pd: waits for ph1 low; hw waits for ph2 low; x2 for 30 fF
Xph2 clk ph1 pd vssd vssd vddd vddd ph2 sky130_fd_sc_hd__nor3_2

* ---- latches of the posedge lines: open only while hw = 1 (DUMP confirmed off),
* closed through the low half; reset by pd. Q_N where the complement is used.
Xlde dump_en hw pdb vssd vssd vddd vddd l_de sky130_fd_sc_hd__dlrtp_1
Xlcp cand_p hw pdb vssd vssd vddd vddd l_cp l_cpn sky130_fd_sc_hd__dlrbp_1
Xlcm cand_m hw pdb vssd vssd vddd vddd l_cm l_cmn sky130_fd_sc_hd__dlrbp_1
Xlrs rs_en hw pdb vssd vssd vddd vddd l_rs sky130_fd_sc_hd__dlrtp_1
Xlsl rst_sel hw pdb vssd vssd vddd vddd l_sl l_sln sky130_fd_sc_hd__dlrbp_1
Xlse strobe_en hw pdb vssd vssd vddd vddd l_se sky130_fd_sc_hd__dlrtp_1
Xlho hold hw pdb vssd vssd vddd vddd l_ho sky130_fd_sc_hd__dlrtp_1

* ---- hw3 = hw delayed 3 ns: RC = 43 kohm x 102 fF = 4.4 ns (50 % at 0.66 RC)
* l = 45 um: 0.93 kohm/um x 45.25 um + 0.7 kohm head = 43 kohm
XR3 hw n3 vssd sky130_fd_pr__res_high_po w=0.35 l=45
* 7 x 7 um: 2 fF/um2 x 7.15^2 um2 = 102 fF
XC3 n3 vssd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xd3a n3 vssd vssd vddd vddd hw3n sky130_fd_sc_hd__inv_1
* hw3 feeds the 17 ns RC, its reset and both RST gates
Xd3b hw3n vssd vssd vddd vddd hw3 sky130_fd_sc_hd__inv_1

* ---- end of RST: n17b falls 15.5 ns after hw3 rises. RC = 94 kohm x 249 fF =
* 23.4 ns; 15.5 ns holds RST >= 12 ns at ff_hot, where R and C are both ~10 % low,
* and leaves SHARE >= 30 ns at ss_hot, where both are ~15 % high.
* l = 100 um: 0.93 kohm/um x 100.25 um + 0.7 kohm = 94 kohm
XR17 hw3 n17 vssd sky130_fd_pr__res_high_po w=0.35 l=100
* 11 x 11 um: 2 fF/um2 x 11.15^2 um2 = 249 fF
XC17 n17 vssd sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* empties n17 while hw3 = 0 (A tied high: the output is 0 when enabled)
Xz17 vddd hw3 vssd vssd vddd vddd n17 sky130_fd_sc_hd__einvn_1
Xd17 n17 vssd vssd vddd vddd n17b sky130_fd_sc_hd__inv_1

* ---- strobe time: n35b falls 34 ns after hw rises (hw itself ~0.8 ns after clk).
* RC = 113 kohm x 459 fF = 52 ns. l = 120 um: 0.93 kohm/um x 120.25 um + 0.7 kohm
XR35 hw n35 vssd sky130_fd_pr__res_high_po w=0.35 l=122
* 15 x 15 um: 2 fF/um2 x 15.15^2 um2 = 459 fF
XC35 n35 vssd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* empties n35 while hw = 0
Xz35 vddd hw vssd vssd vddd vddd n35 sky130_fd_sc_hd__einvn_1
Xd35 n35 vssd vssd vddd vddd n35b sky130_fd_sc_hd__inv_1

* ---- RST: rst1 = l_ho | (l_rs & !l_sl & hw3 & n17b); rst2 the same with l_sl.
* a41oi_2: 4 series NMOS pull the 30 fF complement net down in < 0.3 ns
Xr1 l_rs l_sln hw3 n17b l_ho vssd vssd vddd vddd rst1_b sky130_fd_sc_hd__a41oi_2
Xr1i rst1_b vssd vssd vddd vddd rst1 sky130_fd_sc_hd__inv_2
Xr2 l_rs l_sl hw3 n17b l_ho vssd vssd vddd vddd rst2_b sky130_fd_sc_hd__a41oi_2
Xr2i rst2_b vssd vssd vddd vddd rst2 sky130_fd_sc_hd__inv_2

* ---- SHARE: after both RST drives are confirmed low, plus a 1.4 ns pad
Xrso rst1 rst2 vssd vssd vddd vddd rsany sky130_fd_sc_hd__or2_1
* pad RC = 35 kohm x 53 fF (+3 fF) = 2.0 ns: 1.4 ns to the inverter's threshold,
* >= 1 ns at ff_hot. l = 37 um: 0.93 kohm/um x 37.25 um + 0.7 kohm = 35 kohm
XRrs rsany nrs vssd sky130_fd_pr__res_high_po w=0.35 l=37
* 5 x 5 um: 2 fF/um2 x 5.15^2 um2 = 53 fF
XCrs nrs vssd sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xdrs nrs vssd vssd vddd vddd rsoff sky130_fd_sc_hd__inv_1
* share = hw & !n17b & l_rs & rsoff; nand4b_2 for the 30 fF complement net
Xsh n17b hw l_rs rsoff vssd vssd vddd vddd share_b sky130_fd_sc_hd__nand4b_2
Xshi share_b vssd vssd vddd vddd share sky130_fd_sc_hd__inv_2

* ---- strobe = hw & !n35b & l_se: rises 35 ns after clk, falls at the clk fall;
* and3b_2 drives the comparator's clock input (~30 fF estimate)
Xst n35b hw l_se vssd vssd vddd vddd strobe sky130_fd_sc_hd__and3b_2

* ---- DUMP: low window after share, rst1/2 and strobe are confirmed low + pad
Xsro share rst1 rst2 strobe vssd vssd vddd vddd hsany sky130_fd_sc_hd__or4_1
* pad as above: 35 kohm x 53 fF
XRsr hsany nsr vssd sky130_fd_pr__res_high_po w=0.35 l=37
XCsr nsr vssd sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xdsr nsr vssd vssd vddd vddd hsoff sky130_fd_sc_hd__inv_1
* lwd = !clk & hsoff & l_de: feeds four nand3 inputs
Xlw clk hsoff l_de vssd vssd vddd vddd lwd sky130_fd_sc_hd__and3b_2
* q picks cand_p's cap, qb cand_m's (l_cp = 0: C1, 1: C2); nand3_2 for 30 fF
Xdp1 lwd q l_cpn vssd vssd vddd vddd dp1_b sky130_fd_sc_hd__nand3_2
Xdp1i dp1_b vssd vssd vddd vddd dp1 sky130_fd_sc_hd__inv_2
Xdp2 lwd q l_cp vssd vssd vddd vddd dp2_b sky130_fd_sc_hd__nand3_2
Xdp2i dp2_b vssd vssd vddd vddd dp2 sky130_fd_sc_hd__inv_2
Xdm1 lwd qb l_cmn vssd vssd vddd vddd dm1_b sky130_fd_sc_hd__nand3_2
Xdm1i dm1_b vssd vssd vddd vddd dm1 sky130_fd_sc_hd__inv_2
Xdm2 lwd qb l_cm vssd vssd vddd vddd dm2_b sky130_fd_sc_hd__nand3_2
Xdm2i dm2_b vssd vssd vddd vddd dm2 sky130_fd_sc_hd__inv_2

* ---- fb: closes when smp = 0, pd = 0 and smp_in confirmed low + pad. It stays closed
* through the wake hold, so Ci sits between the preset outputs and the summing plates at
* vcm and holds no charge when the hold ends (an open fb let the outer plates float and
* kicked the summing nodes to 0.3 V at the end of the hold)
XRsi smp_in nsi vssd sky130_fd_pr__res_high_po w=0.35 l=37
XCsi nsi vssd sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xdsi nsi vssd vssd vddd vddd sioff sky130_fd_sc_hd__inv_1
* fb_b = !(!smp & pdb & sioff); nand3b_2 for the 30 fF complement net
Xfb smp pdb sioff vssd vssd vddd vddd fb_b sky130_fd_sc_hd__nand3b_2
Xfbi fb_b vssd vssd vddd vddd fb sky130_fd_sc_hd__inv_2

* ---- SMP drives: smp_g = smp & pdb & fb confirmed low
Xsg fb smp pdb vssd vssd vddd vddd smp_g sky130_fd_sc_hd__and3b_1
* az opens first at the end of smp; on through hold; or2_2 for 30 fF
Xaz smp_g l_ho vssd vssd vddd vddd az sky130_fd_sc_hd__or2_2
* pad 1: smp_cm follows 1.4 ns after az
XRs1 smp_g ns1 vssd sky130_fd_pr__res_high_po w=0.35 l=37
XCs1 ns1 vssd sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xds1 ns1 vssd vssd vddd vddd s1n sky130_fd_sc_hd__inv_1
* smp_cm_b = !(s1 | l_ho) = s1n & !l_ho; 50 fF each side: x2 gate, inv_4
Xcm l_ho s1n vssd vssd vddd vddd smp_cm_b sky130_fd_sc_hd__nor2b_2
Xcmi smp_cm_b vssd vssd vddd vddd smp_cm sky130_fd_sc_hd__inv_4
* pad 2: smp_in and ref follow 1.4 ns after smp_cm
XRs2 s1n ns2 vssd sky130_fd_pr__res_high_po w=0.35 l=37
XCs2 ns2 vssd sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xds2 ns2 vssd vssd vddd vddd s2 sky130_fd_sc_hd__inv_1
* smp_in: 50 fF each side
Xsib s2 vssd vssd vddd vddd smp_in_b sky130_fd_sc_hd__inv_4
Xsii smp_in_b vssd vssd vddd vddd smp_in sky130_fd_sc_hd__inv_4
* ref: C1 and C2 to the references while smp_in samples; 30 fF each side
Xrfb s2 vssd vssd vddd vddd ref_b sky130_fd_sc_hd__inv_2
Xrfi ref_b vssd vssd vddd vddd ref sky130_fd_sc_hd__inv_2

* ---- wire load estimates (removed once drawn): 10 fF on each drive, 10 fF on hw
Cw_smp_in smp_in vssd 10f
Cw_smp_in_b smp_in_b vssd 10f
Cw_smp_cm smp_cm vssd 10f
Cw_smp_cm_b smp_cm_b vssd 10f
Cw_az az vssd 10f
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
