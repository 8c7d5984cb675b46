* ota: integrating OTA of the SAR telemetry ADC. Fully differential NMOS-input folded
* cascode with wide-swing (Sooch) cascode bias from a 10 uA input, offset stored at an
* auxiliary input pair (its own hold caps; a fast part, then a slow one), main gates
* switched to vcm during auto-zero, switched-capacitor CMFB with power-down preset.
* Sign: outp - outn = +A (inp - inn).
.subckt ota vdda vssa pd ib inp inn outp outn vcm az azg ph1 ph2

* ---- control decode, kit cells on the analog supply
* azb, azgb for the transmission gates; ph1e = ph1 | pd and ph2e = ph2 & !p2x (p2x = pd |
* az & wk3, below with the auto-zero's gates), so the refresh caps sit across (vcm, vbref)
* whatever state the stopped clocks hold in power-down
Xiaz az vssa vssa vdda vdda azb sky130_fd_sc_hd__inv_1
* azg through a buffer: the main gates' transmission gates (below) carry about 0.9 pF on
* the p side and 0.5 pF on the n side; azg's pin sees one inv_2, as the clock generator's bench
* loads it. azgi (buffered azg) rises one inv_16 after azg1, azgb one inv_8 after azgi
Xiazg azg vssa vssa vdda vdda azg1 sky130_fd_sc_hd__inv_2
Xiazgi azg1 vssa vssa vdda vdda azgi sky130_fd_sc_hd__inv_16
Xiazgb azgi vssa vssa vdda vdda azgb sky130_fd_sc_hd__inv_8
Xipd pd vssa vssa vdda vdda pdb sky130_fd_sc_hd__inv_1
Xn1 ph1 pd vssa vssa vdda vdda p1b sky130_fd_sc_hd__nor2_1
Xi1 p1b vssa vssa vdda vdda p1 sky130_fd_sc_hd__inv_1
Xi2 ph2 vssa vssa vdda vdda ph2i sky130_fd_sc_hd__inv_1
Xn2 ph2i p2x vssa vssa vdda vdda p2 sky130_fd_sc_hd__nor2_1
Xi3 p2 vssa vssa vdda vdda p2b sky130_fd_sc_hd__inv_1

* ---- power-down: series switches in the drains of the core's current sources (top,
* tails, bottom) cut every core branch at both rails; in series with a current source
* their resistance barely matters, their sources stay on the rails and their gates on
* the bias lines, so nothing is kicked at wake. The bias branches are not switched:
* they carry only mirrored ib, which is 0 in power-down, and they must give vbref
* while pd still holds the CMFB preset after ib returns.

* ---- bias: ib ends in MNd; every other line is mirrored from it
* L = 1, 2.5 uA/um: moderate inversion, the density of both tails
XMNd ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA sinks for the PMOS bias branches (replica top and cascode, vcp)
XMNs1 vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNs4 vcp ib vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vbp: Sooch replica of one top source (29 um / 1 at 10 uA = 0.34 uA/um, as MPt) under
* a replica of the cascode (18 um / 0.5 at 10 uA, as MPk): its Vsd is the top sources'
XMPr r1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=29 l=1 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMPrc vbp vcp r1 vdda sky130_fd_pr__pfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
* vcp = vdda - Vsd(MPcp2) - Vsg(MPcp1): MPcp1 at the cascodes' density, MPcp2 in triode
* drops the top sources' Vsd (about 0.25 V: their ro rises steeply above 0.2 V, and the
* cascode keeps 0.25 V at a 1.2 V output at 1.71 V)
XMPcp2 q4 vcp vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMPcp1 vcp vcp q4 vdda sky130_fd_pr__pfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
* vbref (the CMFB's reference, the bottom sources' bias at Vocm = vcm): 10 uA PMOS copy into
* a replica of a bottom source (9.1 um / 1 at 10 uA, as MNb) under a cascode replica
XMPr2 r2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=29 l=1 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMPrc2 vbref vcp r2 vdda sky130_fd_pr__pfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMNrc vbref vcn n2 vssa sky130_fd_pr__nfet_01v8 w=9.1 l=0.5 ad=2.639 as=2.639 pd=18.78 ps=18.78
XMNr n2 vbref vssa vssa sky130_fd_pr__nfet_01v8 w=9.1 l=1 ad=2.639 as=2.639 pd=18.78 ps=18.78
* vcn = Vgs(MNcn1) + Vds(MNcn2): MNcn1 at the NMOS cascodes' density, MNcn2 in triode
* drops the bottom sources' Vds (about 0.3 V: the NMOS side has room, and their ro
* near 0.2 V was half of it)
XMPr3 r3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=29 l=1 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMPrc3 vcn vcp r3 vdda sky130_fd_pr__pfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMNcn1 vcn vcn q3 vssa sky130_fd_pr__nfet_01v8 w=9.1 l=0.5 ad=2.639 as=2.639 pd=18.78 ps=18.78
XMNcn2 q3 vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=1 ad=0.217 as=0.217 pd=2.08 ps=2.08
* vcasn (the pair's cascode gates): 10 uA PMOS copy into two stacked 8 um / 1 diodes,
* 1.35 V at ff 1.71 V 105 C to 1.57 V at ss -40 C: the pair keeps Vds 0.22 to 0.41 V
* (weak inversion, 4kT/q is 0.13 V at 105 C), its cascodes >= 0.8 V under the folding nodes
XMPr4 r4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=29 l=1 ad=8.41 as=8.41 pd=58.58 ps=58.58
XMPrc4 vcasn vcp r4 vdda sky130_fd_pr__pfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMNq1 vcasn vcasn q5 vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNq2 q5 q5 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- core
* main tail 375 uA (37.5 x ib), 60 + 60 + 30 um / 1 at MNd's density. 375, not 300: the
* OTA's noise frozen on the dumped caps and stored by the auto-zero goes as gamma_eff
* 4kT/gm1, and raising only the pair's current (the cascode branch stays at 115 uA)
* lowers gamma_eff too, as the bottom sources' share falls. Not 450: the hold loop then
* needed about 1.5 times the differential load, which the 1 V DUMP at ss_cold could not
* carry (doc/design-notes.md, OTA, more gm1 with the compensation reworked)
XMTa tailx ib vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMTb tailx ib vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMTc tailx ib vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* pd switch, 60 um / 0.15 at Vgs ~1.5 V: ~10 ohm, 4 mV at 375 uA
XMswt tail pdb tailx vssa sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
* main pair: low-Vt, 250 um / 1 a side at 187.5 uA, weak inversion (gm/Id ~18 at 27 C),
* the width scaled with the current so the density and gm/Id hold: gm1 4.30 mS at
* ss_cold (ota_ac) against 3.49 at 200 um and 150 uA; L = 1 (at L = 0.5 it halved the
* gain; L = 2 cost gm1 more than it gave in ro); five 50 um instances a side
XM1pa dn gp tail vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM1pb dn gp tail vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM1pc dn gp tail vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM1pd dn gp tail vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM1pe dn gp tail vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM1na dp gn tail vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM1nb dp gn tail vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM1nc dp gn tail vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM1nd dp gn tail vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XM1ne dp gn tail vssa sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
* pair cascodes, 62 um / 0.25 at 187.5 uA (scaled with the pair's current). At 50 um and
* 150 uA: the pair's ro (23 uS a side beside the top sources' 36 uS) no longer loads the
* folding node, which takes it from about 17 to 28 kohm: gain at +/-0.3 V a side 69.6 to
* 72.3 dB at ff 1.71 V 105 C. Short and narrow: their gate and the pair's drain make a
* pole near 1 GHz (estimate), and the folding node gets less junction than the pair's
* drain would give it (hold margin 65.4 to 63.1 deg at ss_cold; 50 / 0.5 and 100 / 0.5
* gave 62.2 and 61.0)
XMCn fn vcasn dn vssa sky130_fd_pr__nfet_01v8 w=62 l=0.25 ad=17.98 as=17.98 pd=124.58 ps=124.58
XMCp fp vcasn dp vssa sky130_fd_pr__nfet_01v8 w=62 l=0.25 ad=17.98 as=17.98 pd=124.58 ps=124.58
* auxiliary (auto-zero) tail 20 uA, MNd's density. Its current comes out of the folding
* nodes: a folding node collapses to 0.3 V in a 1 V DUMP's slew and recovers on what the
* aux pair leaves it. At 30 uA (the old 1 um / 1 pair's tail sat in triode and drew
* less) the 1 V DUMP at ss_cold left 0.0137 % of its charge, dump_match 0.0113 % against
* 0.01; at 20 uA 0.0052 % and 0.0040 % (dump, scratch copies with the 8 um / 1 pair)
XMTx taux ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMswx tauxs pdb taux vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* auxiliary pair: low-Vt, 48 um / 1 at 10 uA a side (three 16 um instances), near weak
* inversion: gm_aux = gm1/14.8 (ota_noise at ff_hot, aux_ratio 0.0675), so the fast part
* of the auto-zero (below) moves the outputs alone with Cout/gm_aux ~15 ns (Cout 3.7 pF,
* ota_noise's cout_pf at ff_hot), and the gates carry the main offset times 14.8, inside
* the pair's linear range. 48, not 16 um, with the 187.5 uA main pair: at 16 um gm_aux
* was gm1/17.7, the slow part slower (tau_a 139 ns at ss_hot) and ota_az at ss_hot read
* 35.6 / 40.7 uV in conversion 1 / the later ones (sample 1); at 32 um 25.0 / 32.7, at
* 48 um 22.1 / 22.0 (ota_az at ss_hot, five samples). Wider adds only junction to the
* folding nodes. At 1 um / 1 the fast part would take ~45 ns, and Vgs = 0.82 V left the
* tail at Vds = 0.08 V, in triode (ota_az's sample 4, scratch copy). 8 um / 1 at 15 uA
* (gm1/13) gave the same auto-zero, but took the DUMP past dump_match (above)
XMApa fn ap tauxs vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMApb fn ap tauxs vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMApc fn ap tauxs vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMAna fp an tauxs vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMAnb fp an tauxs vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMAnc fp an tauxs vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* top sources 312.5 uA (187.5 pair + 10 aux + 115 cascode branch): 900 um / 1 a side,
* near the replica's 0.34 uA/um, Vdsat ~0.11 V under Vsd ~0.25 V; nine 100 um instances
* a side. The cascode branch carries 115 uA, not the pair's 187.5 uA that full slew
* symmetry asks: the output resistance goes as 1/I^2 (150 uA left the gain at swing
* below 70 dB at ss_hot), and the bottom sources' noise goes as their gm
XMPtp1 fpx vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMPtp2 fpx vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMPtp3 fpx vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMPtp4 fpx vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMPtp5 fpx vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMPtp6 fpx vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMPtp7 fpx vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMPtp8 fpx vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMPtp9 fpx vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMPtn1 fnx vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMPtn2 fnx vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMPtn3 fnx vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMPtn4 fnx vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMPtn5 fnx vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMPtn6 fnx vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMPtn7 fnx vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMPtn8 fnx vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMPtn9 fnx vbp vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
* pd switches, 100 um / 0.15 at Vsg ~1.5 V: ~50 ohm, 16 mV at 312.5 uA off the top
* sources' Vsd. Not 200 um: their junctions and gate overlap sit on the folding node,
* whose pole the hold loop's margin needs (below, compensation)
XMswp1 fp pd fpx vdda sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XMswn1 fn pd fnx vdda sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
* PMOS cascodes 115 uA: 150 um / 0.5 a side (100 + 50), near weak inversion (Vdsat
* ~0.1 V); not wider: their gate and source capacitance sets the folding-node pole, which
* the hold loop's margin needs above about 2.5 times its crossover. 150, not 200 um, with
* the 100 um pd switch: the hold margin at ss_cold rose from 49.3 to 52.5 deg with a 450
* uA tail and 1.3 pF of Cc (ota_ac, scratch copies)
XMPkp1 outp vcp fp vdda sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XMPkp2 outp vcp fp vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPkn1 outn vcp fn vdda sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XMPkn2 outn vcp fn vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* NMOS cascodes 115 uA: 100 um / 0.5, Vdsat ~0.1 V
XMNkp outp vcn xp vssa sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XMNkn outn vcn xn vssa sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
* bottom sources 115 uA, 100 um / 1 a side (about MNr's 1.1 uA/um), all under CMFB control.
* The SC CMFB sets cmfb - Vocm = vbref - vcm by charge, with no gain between them, so the
* static CM error is the top/bottom current mismatch over the gm on cmfb: with half the
* bottom on vbref it reached -16 mV at ss_cold (-24 mV at the end of a 1 V DUMP); with
* all of it on cmfb, -8.6 (-11) mV, and -3 to +1 mV at the other corners (dump deck,
* scratch copies). The cmfb node carries 0.6 pF of gate a side against 1.5 pF of Cs
XMNbcp xpx cmfb vssa vssa sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMNbcn xnx cmfb vssa vssa sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
* pd switches, 40 um / 0.15 at Vgs ~1.5 V: ~30 ohm, 3 mV at 115 uA
XMswbp xp pdb xpx vssa sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMswbn xn pdb xnx vssa sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- main gates: on the summing nodes (azg = 0) or held at vcm (azg = 1), so the
* sampling transient on the summing plates is never stored. Low-Vt transmission gates.
* Input gates (inp to gp), 64/0.15 n with 128/0.35 p: in the integrating loops they are in
* series with the pair's 1.5 pF of gate, and at 32/64 they cost the hold loop 12 deg at
* 100 MHz at ss_cold (ota_ac, as placed: gp against inp, -12.2 deg); twice as wide, with
* the core's fb gate at four times, the hold margin at ss_cold rose from 45.0 to 60.5 deg
* (ota_ac at ss_cold). Not four times (128/256: 64.1 deg): the output after FLIP then lost
* 0.77 mV of a 0.5 V input, with a bow (flip.sp at tt: 0.49923 V against 0.49987 at twice
* and 0.49999 at 32/64), and the model's SNDR fell to 70.7 dB at ss_hot; the error follows
* the gate's n to p balance (n 128 with p 64, 128, 256: +1.21, +0.54, -0.77 mV at 0.5 V),
* so it is the gate's own channel charge, not traced further. They close
* while smp_cm still holds the summing nodes at vcm and open after the conversion; their
* noise (4kT R in series with the gate) falls. Gates to vcm, 32/0.15 n with 64/0.35 p (off
* through the conversion)
XSgip gp azgb inp vssa sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XSgipp gp azgi inp vdda sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 ad=37.12 as=37.12 pd=256.58 ps=256.58
XSgin gn azgb inn vssa sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XSginp gn azgi inn vdda sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 ad=37.12 as=37.12 pd=256.58 ps=256.58
XSgvp gp azgi vcm vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XSgvpp gp azgb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58
XSgvn gn azgi vcm vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XSgvnp gn azgb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58

* ---- auto-zero at the auxiliary pair, in two parts. With az = 1 each aux gate follows
* the opposite output (unity feedback through the aux pair); when az opens the gates keep
* the correction on the storage caps. In auto-zero the outputs sit at the correction
* (gm1/gm_aux times the offset), in a conversion near the residue. With one part, the
* storage took the outputs' charge at every SMP start and the loop (tau_a = (Cout +
* Caux)/gm_aux) did not finish in the 125 ns window: the stored correction fell short by
* about 9 % of the offset in every conversion but the first, whose auto-zero runs on from
* the wake (ota_az at tt, sample 4: +65.6 uV in conversion 1, +160.5 to +171.8 uV in
* conversions 2 to 4). Now, for the first 33 ns after az rises (fast), the storage is off
* the gates: the gates follow the outputs directly and the loop moves the outputs alone;
* then the storage rejoins, still holding the last correction, so the slow and quiet
* part starts close to its end (ota_az at tt, five samples, with the 48 um aux pair: 2.3
* uV at most in conversion 1, 5.2 uV at most in the later ones, 5.1 uV at most between
* them). At ss_hot the slow loop is slowest and leaves the most of the offset in every
* conversion (ota_az at ss_hot, five samples: 22.1 / 22.0 uV at most); with one part, the
* wake alone missed 0.089 mV there (ota_wake).
* Storage: 3 pF a side to vssa (cap_mim_m3_1 with cap_mim_m3_2 stacked over it) and 7.1
* pF between the two storage nodes (two stacked units, one each way round, so both nodes
* carry equal plates). A floating cap counts twice in the difference: 17.2 pF a side at
* tt (15.2 to 19.3 over the corners), for less MIM than grounded caps; the grounded 3 pF
* hold the gates' common mode against the switches' injection. Sized with gm_aux so that
* tau_a, which sets the auto-zero residue (the OTA's own noise in the loop's bandwidth,
* gamma_eff ~5 in the kit's models), is not shorter than before at ff_hot: 86.5 (ff_hot)
* to 135 ns (ss_hot), az_inband 17.8 to 27.4 uV against 19.9 to 27.9 (ota_noise). With
* the 187.5 uA pair, 1.5 pF of Cc and the 48 um aux pair: tau_a 75.3 ns, az_inband 24.3
* uV at ff_hot against 30 (ota_noise)
XCxp1 hcp vssa sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCxp2 vssa hcp sky130_fd_pr__cap_mim_m3_2 w=27.4 l=27.4
XCxn1 hcn vssa sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCxn2 vssa hcn sky130_fd_pr__cap_mim_m3_2 w=27.4 l=27.4
XCfa1 hcp hcn sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XCfa2 hcn hcp sky130_fd_pr__cap_mim_m3_2 w=29.6 l=29.6
XCfb1 hcn hcp sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XCfb2 hcp hcn sky130_fd_pr__cap_mim_m3_2 w=29.6 l=29.6
* AZ switches, low-Vt transmission gates at mid-rail, matched so injection is common
* mode. 8/0.15 n with 8/1 p: in the slow part their resistance and the storage switch's
* are in series with the storage; at 0.9 V 0.37 + 0.27 kohm at tt, 1.76 + 0.89 at
* ss_cold (a DC run of the gates alone), about 11 and 51 ns with it against tau_a of 94
* and 107 ns (4/0.15 n alone gave 4.2 kohm at ss_cold). PMOS L = 1, not
* 0.35: off, its gate is only 0.51 V beyond an output at 1.2 V at 1.71 V, and at ff 105 C
* the short device leaked enough to close the AZ loop below a few kHz (gain at swing
* 49.8 dB read at 10 Hz); at L = 1 the storage holds
XSazpn ap az outn vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSazpp ap azb outn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSaznn an az outp vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSaznp an azb outp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* storage switches: open only in the fast part (fast = az & !azd); on through every
* conversion, so their leakage does not matter. 8/0.15 n with 16/0.35 p
XShpn ap fastb hcp vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XShpp ap fast hcp vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XShnn an fastb hcn vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XShnp an fast hcn vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* the fast part: azd is az through 196 kohm of res_high_po (w = 0.35: 0.93 kohm/um x
* 210.25 um + 0.7 kohm) into a pfet gate of 6 x 6.5 um (~330 fF in inversion), restored
* by an inv_1; fast = az & !azd rises with az and falls when azd crosses: 33.4 ns at
* tt, 32.6 to 39.5 ns over the four corners (a run of these gates alone), about two
* Cout/gm_aux.
* Not longer: the slow part is what observes the noise and its share of the window sets
* how much of the last error the storage carries on. 25 ns (l = 160) left sample 3 of
* ota_az 8.5 uV between conversion 1 and the later ones, 33 ns 5.7 uV (scratch copy).
* At az's fall fast is already low, so nothing races az: the storage stays on the gates.
* Between SMPs (1.5 us) the RC node empties through the resistor; in the wake az stays
* closed from the hold on, so the fast part runs once at its start, long before the
* first SMP ends.
XRd az nd vssa sky130_fd_pr__res_high_po w=0.35 l=210
XMd vdda nd vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=6.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdi nd vssa vssa vdda vdda ndn sky130_fd_sc_hd__inv_1
Xfn az ndn vssa vssa vdda vdda fastb sky130_fd_sc_hd__nand2_1
Xfi fastb vssa vssa vdda vdda fast sky130_fd_sc_hd__inv_1
* the CMFB refresh is held off the outputs while az is closed, except in the first three
* clocks after power-down: p2 = ph2 & !(pd | az & wk3), wk3 three ph1 edges after pd fell
* (three kit flops reset by pd). In ph2 the refresh caps take a differential charge
* Cr*vout from the outputs, which in auto-zero sit at the correction, so the loop stores a
* correction the refresh has pulled, and at an SMP's end ph2 may rise before az opens.
* Left on in auto-zero (a scratch copy of this netlist), sample 4 of ota_az read +16.8 to
* +23.8 uV in its four conversions, against +7.6 to +7.8 uV held off. Held off through
* the whole wake, the refresh did not mend the sense caps' charge after the release, and
* the converter's output CM sat 25 mV low through the wake and 15 mV low in the first
* conversion (convert at tt, cm_mv 15.2 against 7.4 before). With wk3 the wake's auto-zero
* ends on about 1.5 clocks and the first SMP without the refresh, as every later SMP does.
XFq1 ph1 vdda pdb vssa vssa vdda vdda wk1 sky130_fd_sc_hd__dfrtp_1
XFq2 ph1 wk1 pdb vssa vssa vdda vdda wk2 sky130_fd_sc_hd__dfrtp_1
XFq3 ph1 wk2 pdb vssa vssa vdda vdda wk3 sky130_fd_sc_hd__dfrtp_1
Xp2x az wk3 pd vssa vssa vdda vdda p2x sky130_fd_sc_hd__a21o_1

* ---- SC CMFB: sense caps Cs 1.5 pF from each output to cmfb (the controlled bottom
* gates, 1.2 pF in all); refresh caps Cr = Cs/2 swapped between (vcm, vbref) in ph1 and
* (output, cmfb) in ph2. Steady state: v(cmfb) - Vocm = vbref - vcm, so Vocm = vcm
* when cmfb = vbref, where the bottom sources carry the replica's density.
XCsp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCsn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCrp rap rbp sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCrn ran rbn sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
* refresh switches 2/0.15 n, 2/0.35 p (a few kohm): in ph2 the refresh caps take a
* differential charge Cr*vout from the outputs; through minimum switches (~10 kohm)
* that charge flowed for ~15 ns and DUMP settled late (a 1 V DUMP kept 0.18 % at
* 55 ns, 0.06 % with the clocks stopped); now it flows within a few ns
XS1ap rap p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1app rap p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1bp rbp p1 vbref vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2ap rap p2 outp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2app rap p2b outp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2bp rbp p2 cmfb vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1an ran p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1anp ran p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1bn rbn p1 vbref vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2an ran p2 outn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2anp ran p2b outn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2bn rbn p2 cmfb vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* preset in power-down: cmfb to vbref, outputs to vcm, so Cs holds vcm - vbref at wake
XSpc cmfb pd vbref vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSpop outp pd vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSpopp outp pdb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSpon outn pd vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSponp outn pdb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- compensation: 1.5 pF a side behind 0.77 kohm (res_generic_po, 48 ohm/sq). With Cs
* (a ground for the differential signal) Cc sets the hold-feedback crossover (the
* lightest load) below the folding-node pole; Rz puts a zero near 140 MHz, which gave
* the hold loop about 10 deg at ss_cold and let Cc shrink from 2 to 1.3 pF, so DUMP
* settles sooner. A smaller Cc also shortens tau_a (Cc loads the outputs in AZ too).
* 1.5 pF, not 1.3, for gm1 x 1.23: ota_ac at ss_cold pm_hold 61.5 deg at 96 MHz (59.6
* with 1.3 pF and 0.9 kohm). Not more: the 1 V DUMP at ss_cold has to move it, and with
* 2.0 to 3.4 pF of Cc (or 2.1 pF of it between the outputs) it left 0.027 to 0.110 %
* against 0.01 (dump_match, scratch copies); with 1.5 pF, 0.0061 % (0.0108 % with the 300
* uA tail and 1.3 pF: the larger gm1 settles the DUMP's end sooner)
XCcp ccp vssa sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XCcn ccn vssa sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XRzp outp ccp sky130_fd_pr__res_generic_po w=1 l=16
XRzn outn ccn sky130_fd_pr__res_generic_po w=1 l=16

* ---- wire load estimates (removed once drawn)
Cw_fp fp vssa 20f
Cw_fn fn vssa 20f
Cw_op outp vssa 20f
Cw_on outn vssa 20f
Cw_gp gp vssa 10f
Cw_gn gn vssa 10f
Cw_ap ap vssa 5f
Cw_an an vssa 5f
Cw_hp hcp vssa 5f
Cw_hn hcn vssa 5f
Cw_cm cmfb vssa 10f
.ends ota
