* ota: integrating OTA of the SAR telemetry ADC. Fully differential NMOS-input folded
* cascode, wide-swing (Sooch) cascode bias from a 10 uA input, auto-zero storage caps
* in series with the input gates, switched-capacitor CMFB with power-down preset.
* Sign: outp - outn = +A (inp - inn). Current from vdda 0.41 mA (0.74 mW) at tt.
*
* Ports: vdda vssa pd ib inp inn outp outn vcm az ph1 ph2
*   ib    10 uA sourced into the pin by the bias block, ended here in an NMOS diode
*   inp/inn  the capacitor core's summing nodes; each reaches its input gate through Caz
*   az    1 = auto-zero: each gate tied to the opposite output (unity feedback) while the
*         core holds inp and inn at vcm; when az falls the gates float behind Caz
*   ph1/ph2  non-overlapping 8 MHz phases of the SC CMFB (ph1 in clk high)
*   pd    1 = power-down: core branches cut by series switches, CMFB caps preset
*         across vcm and the CMFB reference, outputs held at vcm. The bias branches
*         follow ib (0 in power-down), so once ib returns vbref is valid while pd still
*         holds the preset: the top drives pd through the wake hold too (spice/adc.spice)
*
* Auto-zero noise: each conversion's AZ kT/C error recurs at all 11 dumps (5.5 times,
* input referred), so its budget is about 7 uV. Series storage on 2 pF is the first
* cut (kT/C of 2 pF is 45 uV rms a side at 27 C); the noise case stays open.
*
* Bench: benches/ota_ac.sp (gain, DUMP/hold/AZ loop margins, CM loop margin), run
*   signoff sim signoff/adc.toml ota_ac --corner tt
.subckt ota vdda vssa pd ib inp inn outp outn vcm az ph1 ph2

* ---- control decode, kit cells on the analog supply
* azb for the AZ gates; ph1e = ph1 | pd and ph2e = ph2 & !pd so the refresh caps sit
* across (vcm, vbref) whatever state the stopped clocks hold in power-down
Xiaz az vssa vssa vdda vdda azb sky130_fd_sc_hd__inv_1
Xipd pd vssa vssa vdda vdda pdb sky130_fd_sc_hd__inv_1
Xn1 ph1 pd vssa vssa vdda vdda p1b sky130_fd_sc_hd__nor2_1
Xi1 p1b vssa vssa vdda vdda p1 sky130_fd_sc_hd__inv_1
Xi2 ph2 vssa vssa vdda vdda ph2i sky130_fd_sc_hd__inv_1
Xn2 ph2i pd vssa vssa vdda vdda p2 sky130_fd_sc_hd__nor2_1
Xi3 p2 vssa vssa vdda vdda p2b sky130_fd_sc_hd__inv_1

* ---- power-down: series switches in the drains of the core's current sources (top,
* tail, bottom) cut every core branch at both rails; in series with a current source
* their resistance barely matters, their sources stay on the rails and their gates on
* the bias lines, so nothing is kicked at wake. The bias branches are not switched:
* they carry only mirrored ib, which is 0 in power-down, and they must give vbref
* while pd still holds the CMFB preset after ib returns.

* ---- bias: ib ends in MNd; every other line is mirrored from it
* L = 1, 2.5 uA/um: moderate inversion, Vgs ~0.65 V, same density as the tail
XMNd ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA sinks for the PMOS bias branches (replica top/cascode and vcp)
XMNs1 vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNs4 vcp ib vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vbp: Sooch replica of one top source (15 um / 2 um at 10 uA = 0.67 uA/um, as MPt) and
* of the cascode (20 um / 1 um at 10 uA = 0.5 uA/um, as MPc): its Vsd matches MPt's
XMPr r1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPrc vbp vcp r1 vdda sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* vcp = vdda - Vsd(MPcp2) - Vsg(MPcp1): MPcp1 at cascode density, MPcp2 in triode
* (W/L 1.4) drops ~0.3 V, which becomes the top sources' Vsd
XMPcp2 q4 vcp vdda vdda sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.41 as=0.41 pd=3.38 ps=3.38
XMPcp1 vcp vcp q4 vdda sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* vbref (CMFB reference): 10 uA PMOS copy into a Sooch replica of a bottom source
* (5 um / 1 um, 2 uA/um as MNb) under a cascode replica (10 um / 1 um as MNc)
XMPr2 r2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPrc2 vbref vcp r2 vdda sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNrc vbref vcn n2 vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNr n2 vbref vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* vcn = Vgs(MNcn1) + Vds(MNcn2): MNcn1 at NMOS cascode density, MNcn2 in triode
* (W/L 0.7) drops ~0.3 V, which becomes the bottom sources' Vds
XMPr3 r3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPrc3 vcn vcp r3 vdda sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNcn1 vcn vcn q3 vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNcn2 q3 vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.2 as=0.2 pd=1.98 ps=1.98

* ---- core
* tail 200 uA (20 x ib), same density as MNd; Vdsat ~0.1 V under a tail node ~0.3 V
XMT tailx ib vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pd switch, 40 um / 0.15 um at Vgs ~1.5 V: ~15 ohm, 3 mV at 200 uA
XMswt tail pdb tailx vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* input pair: low-Vt so the tail keeps headroom at a 0.9 V input CM; W = 60 um, L = 1:
* gm/Id ~15, gm ~1.5 mS at 100 uA; L = 1 for ro (the fold node's resistance)
XM1p fn gp tail vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1n fp gn tail vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
* top sources 180 uA (100 input + 80 cascode branch): 270 um / 2 um, L = 2 for ro,
* wide for Vdsat ~0.2 V: at 1.71 V only 0.51 V is left above a 1.2 V output
XMPtp fpx vbp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 m=27 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPtn fnx vbp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 m=27 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pd switches, 100 um / 0.15 um at Vsg ~1.45 V: ~50 ohm, 9 mV at 180 uA
XMswp fp pd fpx vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMswn fn pd fnx vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* PMOS cascodes 80 uA: 160 um / 1 um, weak inversion, gm*ro ~170 at Vsd 0.35 V
XMPcp outp vcp fp vdda sky130_fd_pr__pfet_01v8 w=10 l=1 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcn outn vcp fn vdda sky130_fd_pr__pfet_01v8 w=10 l=1 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS cascodes 80 uA: 80 um / 1 um, gm*ro ~80 at Vds 0.3 V
XMNcp outp vcn xp vssa sky130_fd_pr__nfet_01v8 w=10 l=1 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNcn outn vcn xn vssa sky130_fd_pr__nfet_01v8 w=10 l=1 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
* bottom sources 80 uA under CMFB control: 40 um / 1 um, 2 uA/um as MNr (5/1 at 10 uA).
* L = 1, not 2: their gate capacitance (about 0.2 pF each) hangs on the cmfb node beside
* Cs; at L = 2 it was 0.9 pF each and took most of each output CM step off the sense caps'
* charge, so the CM settled over many clocks after a wake (MNc cascodes them for ro)
XMNbp xpx cmfb vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNbn xnx cmfb vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pd switches, 20 um / 0.15 um at Vgs ~1.5 V: ~30 ohm, 2.4 mV at 80 uA
XMswbp xp pdb xpx vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMswbn xn pdb xnx vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- auto-zero: 2 pF storage in series with each gate (31.5 um square MIM)
XCazp inp gp sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCazn inn gn sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* AZ switches, low-Vt transmission gates at mid-rail; ~300 ohm so the pole it makes with
* Caz sits well above the AZ loop's crossover; matched so injection is common mode
XSazpn gp az outn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSazpp gp azb outn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSaznn gn az outp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSaznp gn azb outp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- SC CMFB: sense caps Cs 1.0 pF from each output to cmfb (the bottom gates), large
* against the 0.4 pF of gate on cmfb; refresh caps Cr = Cs/2 swapped between
* (vcm, vbref) in ph1 and (output, cmfb) in ph2.
* Steady state: v(cmfb) - Vocm = vbref - vcm, so Vocm = vcm when cmfb = vbref.
XCsp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCsn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCrp rap rbp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCrn ran rbn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* minimum low-Vt switches: 0.5 pF over a 60 ns phase needs only ~12 kohm
XS1ap rap p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1app rap p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1bp rbp p1 vbref vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2ap rap p2 outp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2app rap p2b outp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2bp rbp p2 cmfb vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1an ran p1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1anp ran p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1bn rbn p1 vbref vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2an ran p2 outn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2anp ran p2b outn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2bn rbn p2 cmfb vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* preset in power-down: cmfb to vbref, outputs to vcm, so Cs holds vcm - vbref at wake
XSpc cmfb pd vbref vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSpop outp pd vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSpopp outp pdb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSpon outn pd vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSponp outn pdb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- compensation: 0.5 pF a side, with Cs (1 pF a side to cmfb, a ground for the
* differential signal), sets the hold-feedback crossover (the lightest load, beta ~0.86)
* about 2x below the fold-node pole (gm_cp / C_fold)
XCcp outp vssa sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCcn outn vssa sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* ---- wire load estimates (removed once drawn)
Cw_fp fp vssa 10f
Cw_fn fn vssa 10f
Cw_op outp vssa 15f
Cw_on outn vssa 15f
Cw_gp gp vssa 5f
Cw_gn gn vssa 5f
Cw_cm cmfb vssa 10f
.ends ota
