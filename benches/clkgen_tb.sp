* clkgen_tb: clock and phase generator through power-down, the wake hold, a whole
* 13-cycle conversion and the next conversion's start, with the logic's lines at the
* earliest and at the latest change after their clock edge (two runs)

* clkgen on its own supply, so its power is read alone; the bench's cells on vddd,
* the load switches' n-wells on vdda
Vddc vddc 0 {vdd}
Vdd vddd 0 {vdd}
Vdda vdda 0 {vdd}
* the load switches' sources and drains at mid-rail through 50 ohm, as from vcm
Vcm vcm_s 0 {vdd/2}
Rcm vcm_s vcm 50
* clock: 50 ohm, 1 ns edges, 50 % duty; clk rises at 20 + 125 n ns (cycle n)
Vclk clk_s 0 pulse(0 {vdd} 19.5n 1n 1n 61.5n 125n)
Rclk clk_s clk 50

* selector lines (and pd) as the logic presents them, through kit buffers. Each line
* steps (0.2 ns ramp) tline after its clk edge (smp: after the fall), and the deck runs
* twice: tline = 0.05 ns, the earliest, and 3.5 ns, the latest, at every corner (the
* kit buffer's own delay comes on top). Routed, the logic's lines change 0.67 ns (fast
* corner) to 2.93 ns (slow corner) after their edge (flow/figures.py, the flow bench);
* each figure printed is the worse of the two runs. At the late end RST races the
* lines: rs_en and rst_sel pass the latches while hw3 starts RST (latch_hw3_ns).
.param tline = 0.05n
* pd = 1 in n = 0, released 1 ns after the rise of n = 1; hold = 1 until the rise of
* n = 3 (the wake wait: rst1, rst2, az, azg, smp_cm, fb on)
Vpd pd_s 0 pwl(0 {vdd} 145.8n {vdd} 146n 0)
Vhold hold_s 0 pwl(0 {vdd} {395n+tline} {vdd} {395.2n+tline} 0)
* n = 4..16: conversion cycles 0..12; n = 17..19: the next conversion's cycles 0..2
Vdump_en dump_en_s 0 pwl(0 0 {645n+tline} 0 {645.2n+tline} {vdd} {2020n+tline} {vdd}
+ {2020.2n+tline} 0 {2270n+tline} 0 {2270.2n+tline} {vdd})
* cand_p = 0,1,1,0,0,1,1,0,0,1,1 over cycles 1..11, cand_m its complement: with q
* toggling at every strobe the DUMPs run dp1 dm1 dp2 dm2 dp1 ...
Vcand_p cand_p_s 0 pwl(0 0 {770n+tline} 0 {770.2n+tline} {vdd} {1020n+tline} {vdd}
+ {1020.2n+tline} 0 {1270n+tline} 0 {1270.2n+tline} {vdd} {1520n+tline} {vdd}
+ {1520.2n+tline} 0 {1770n+tline} 0 {1770.2n+tline} {vdd} {2020n+tline} {vdd}
+ {2020.2n+tline} 0 {2395n+tline} 0 {2395.2n+tline} {vdd})
Vcand_m cand_m_s 0 pwl(0 0 {645n+tline} 0 {645.2n+tline} {vdd} {770n+tline} {vdd}
+ {770.2n+tline} 0 {1020n+tline} 0 {1020.2n+tline} {vdd} {1270n+tline} {vdd}
+ {1270.2n+tline} 0 {1520n+tline} 0 {1520.2n+tline} {vdd} {1770n+tline} {vdd}
+ {1770.2n+tline} 0 {2270n+tline} 0 {2270.2n+tline} {vdd} {2395n+tline} {vdd}
+ {2395.2n+tline} 0)
* rs_en = 1 in n = 6..15 and 19
Vrs_en rs_en_s 0 pwl(0 0 {770n+tline} 0 {770.2n+tline} {vdd} {2020n+tline} {vdd}
+ {2020.2n+tline} 0 {2395n+tline} 0 {2395.2n+tline} {vdd})
* rst_sel names the cap dumped in the cycle before: 1 in n = 8, 9, 12, 13
Vrst_sel rst_sel_s 0 pwl(0 0 {1020n+tline} 0 {1020.2n+tline} {vdd} {1270n+tline} {vdd}
+ {1270.2n+tline} 0 {1520n+tline} 0 {1520.2n+tline} {vdd} {1770n+tline} {vdd}
+ {1770.2n+tline} 0)
Vstrobe_en strobe_en_s 0 pwl(0 0 {645n+tline} 0 {645.2n+tline} {vdd} {2145n+tline} {vdd}
+ {2145.2n+tline} 0 {2270n+tline} 0 {2270.2n+tline} {vdd})
* smp rises at the falls of n = 3 and 16 and falls at those of n = 4 and 17
Vsmp smp_s 0 pwl(0 0 {457.5n+tline} 0 {457.7n+tline} {vdd} {582.5n+tline} {vdd}
+ {582.7n+tline} 0 {2082.5n+tline} 0 {2082.7n+tline} {vdd} {2207.5n+tline} {vdd}
+ {2207.7n+tline} 0)
Xbpd pd_s 0 0 vddd vddd pd sky130_fd_sc_hd__buf_1
Xbho hold_s 0 0 vddd vddd hold sky130_fd_sc_hd__buf_1
Xbde dump_en_s 0 0 vddd vddd dump_en sky130_fd_sc_hd__buf_1
Xbcp cand_p_s 0 0 vddd vddd cand_p sky130_fd_sc_hd__buf_1
Xbcm cand_m_s 0 0 vddd vddd cand_m sky130_fd_sc_hd__buf_1
Xbrs rs_en_s 0 0 vddd vddd rs_en sky130_fd_sc_hd__buf_1
Xbsl rst_sel_s 0 0 vddd vddd rst_sel sky130_fd_sc_hd__buf_1
Xbse strobe_en_s 0 0 vddd vddd strobe_en sky130_fd_sc_hd__buf_1
Xbsm smp_s 0 0 vddd vddd smp sky130_fd_sc_hd__buf_1

* comparator decision stand-in: a kit flip-flop toggled by strobe (reset in pd), ~1.5 ns
* of kit delay buffers, an XOR for one flip of q in the middle of the DUMP of n = 19
* (30 ns after its clk fall: q_to_drive_ns), a kit buffer and inverter
Xpdn pd 0 0 vddd vddd pdn sky130_fd_sc_hd__inv_1
Xqff strobe q_qn pdn 0 0 vddd vddd q_q q_qn sky130_fd_sc_hd__dfrbp_1
Xqd1 q_q 0 0 vddd vddd q_d1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xqd2 q_d1 0 0 vddd vddd q_d2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xqd3 q_d2 0 0 vddd vddd q_d3 sky130_fd_sc_hd__clkdlybuf4s50_1
Vqinj qinj_s 0 pwl(0 0 2487.3n 0 2487.5n {vdd})
Xqx q_d3 qinj_s 0 0 vddd vddd q_x sky130_fd_sc_hd__xor2_1
Xq q_x 0 0 vddd vddd q sky130_fd_sc_hd__buf_2
Xqb q_x 0 0 vddd vddd qb sky130_fd_sc_hd__inv_2

Xdut vddc 0 clk pd q qb smp dump_en cand_p cand_m rs_en rst_sel strobe_en hold
+ smp_in smp_in_b smp_cm smp_cm_b az azg ref ref_b fb fb_b rst1 rst1_b rst2 rst2_b
+ share share_b dp1 dp1_b dm1 dm1_b dp2 dp2_b dm2 dm2_b strobe ph1 ph2 clkgen

* ---- loads: the gates of the capacitor core's switches (2 pF / 8 pF core), two a net,
* sources and drains at mid-rail; clkgen adds its own 10 fF wire estimate on each drive
.subckt ld_n g s w=1 l=0.15
Xa s g s 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
Xb s g s 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends ld_n
.subckt ld_p g s nw w=1 l=0.35
Xa s g s nw sky130_fd_pr__pfet_01v8_lvt w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
Xb s g s nw sky130_fd_pr__pfet_01v8_lvt w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends ld_p
.subckt ld_ps g s nw w=1 l=0.18
Xa s g s nw sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
Xb s g s nw sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends ld_ps
* DUMP, SHARE: nfet_01v8_lvt 12/0.15 on the true net, pfet_01v8_lvt 24/0.35 on the
* complement; RST: one gate across each cap, nfet_01v8_lvt 24/0.15 with pfet_01v8_lvt 36/0.5
Xl_dp1 dp1 vcm ld_n w=12 l=0.15
Xl_dp1_b dp1_b vcm vdda ld_p w=24 l=0.35
Xl_dp2 dp2 vcm ld_n w=12 l=0.15
Xl_dp2_b dp2_b vcm vdda ld_p w=24 l=0.35
Xl_dm1 dm1 vcm ld_n w=12 l=0.15
Xl_dm1_b dm1_b vcm vdda ld_p w=24 l=0.35
Xl_dm2 dm2 vcm ld_n w=12 l=0.15
Xl_dm2_b dm2_b vcm vdda ld_p w=24 l=0.35
Xl_rst1 rst1 vcm ld_n w=12 l=0.15
Xl_rst1_b rst1_b vcm vdda ld_p w=18 l=0.5
Xl_rst2 rst2 vcm ld_n w=12 l=0.15
Xl_rst2_b rst2_b vcm vdda ld_p w=18 l=0.5
Xl_share share vcm ld_n w=12 l=0.15
Xl_share_b share_b vcm vdda ld_p w=24 l=0.35
* fb: four times the plate gate, nfet_01v8_lvt 48/0.15 and pfet_01v8_lvt 96/0.35 (that
* gate's resistance with each 8 pF Ci set a pole near the hold loop's crossover)
Xl_fb fb vcm ld_n w=48 l=0.15
Xl_fb_b fb_b vcm vdda ld_p w=96 l=0.35
* smp_in, smp_cm: nfet_01v8_lvt 24/0.15, pfet_01v8_lvt 48/0.35
Xl_smp_in smp_in vcm ld_n w=24 l=0.15
Xl_smp_in_b smp_in_b vcm vdda ld_p w=48 l=0.35
Xl_smp_cm smp_cm vcm ld_n w=24 l=0.15
Xl_smp_cm_b smp_cm_b vcm vdda ld_p w=48 l=0.35
* ref: four nfet_01v8_lvt 4/0.3 (one on each plate); ref_b: four standard-Vt pfet_01v8
* 11/0.18
Xl_ref ref vcm ld_n w=8 l=0.3
Xl_ref_b ref_b vcm vdda ld_ps w=22 l=0.18
* azg: the OTA's input buffer (an inv_2; its main-gate switches are behind it) and wire
Xl_azg azg 0 0 vdda vdda azg_n sky130_fd_sc_hd__inv_2
Cl_azg azg 0 20f
* az: the OTA's auto-zero switches (20 fF); strobe: the comparator's clock input
* (30 fF); ph1, ph2: the CMFB switches (20 fF)
Cl_az az 0 20f
Cl_strobe strobe 0 30f
Cl_ph1 ph1 0 20f
Cl_ph2 ph2 0 20f

.csparam hv={vdd/2}
.csparam vsup={vdd}
* trtol = 1: the default (7) let steps of 0.5 ns straddle fast edges (a toggle
* flip-flop double-clocked at ff_hot); results agree with 0.1 ns steps within 20 ps
.options trtol=1
.control
* two runs, the lines tline = 0.05 ns and 3.5 ns after their edge; w_NAME keeps the
* worse of the runs so far (the smaller of a time or margin, the larger of a delay or
* power, the sum of an error count), as text across the runs' plots
set w_rst_ns = 1e30
set w_share_ns = 1e30
set w_strobe_delay_ns = 1e30
set w_strobe_to_dump_ns = 1e30
set w_dump_ns = 1e30
set w_smp_ns = 1e30
set w_nonoverlap_min_ns = 1e30
set w_az_azg_ns = 1e30
set w_azg_cm_ns = 1e30
set w_cm_smpin_ns = 1e30
set w_azg_fb_ns = 1e30
set w_smpin_fb_ns = 1e30
set w_azg_smpin_ns = 1e30
set w_azg_lead_ns = 1e30
set w_cm_lead_ns = 1e30
set w_q_margin_ns = 1e30
set w_ph_gap_ns = 1e30
set w_latch_hw3_ns = 1e30
set w_strobe_delay_max_ns = -1e30
set w_q_to_drive_ns = -1e30
set w_p_mw = -1e30
set w_order_errors = 0
set w_overlap_errors = 0
set w_pd_errors = 0
set w_logic_errors = 0
set w_missing_edges = 0
set w_pulse_errors = 0
foreach tlv 0.05e-9 3.5e-9
alterparam tline = $tlv
reset
save clk q strobe ph1 ph2 az azg smp_in smp_in_b smp_cm smp_cm_b ref ref_b fb fb_b
+ rst1 rst1_b rst2 rst2_b share share_b dp1 dp1_b dm1 dm1_b dp2 dp2_b dm2 dm2_b vddc#branch
+ xdut.l_rs xdut.l_sl xdut.l_sln xdut.hw3
* steps of at most 0.5 ns (smaller at edges, by truncation error), then put on
* a 10 ps grid by linear interpolation: gaps and overlaps are resolved to 10 ps
tran 10p 2530n 0 0.5n
linearize
let h = hv
let tc = 125e-9
let t0 = 20e-9
let nl = length(time) - 1
* tt: time of each sample after the first; edge vectors align with it
let tt = time[1,nl]

* ---- on-states: a transmission gate is on while either of its gates is on (true
* above vdd/2 or complement below), fully on while both are; widths use the true drive
let p_dp1 = (v(dp1) gt h) | (v(dp1_b) lt h)
let p_dp2 = (v(dp2) gt h) | (v(dp2_b) lt h)
let p_dm1 = (v(dm1) gt h) | (v(dm1_b) lt h)
let p_dm2 = (v(dm2) gt h) | (v(dm2_b) lt h)
let p_rst1 = (v(rst1) gt h) | (v(rst1_b) lt h)
let p_rst2 = (v(rst2) gt h) | (v(rst2_b) lt h)
let p_sh = (v(share) gt h) | (v(share_b) lt h)
let p_si = (v(smp_in) gt h) | (v(smp_in_b) lt h)
let p_cm = (v(smp_cm) gt h) | (v(smp_cm_b) lt h)
let p_ref = (v(ref) gt h) | (v(ref_b) lt h)
let p_fb = (v(fb) gt h) | (v(fb_b) lt h)
let p_az = v(az) gt h
let p_azg = v(azg) gt h
let p_st = v(strobe) gt h
let p_ph1 = v(ph1) gt h
let p_ph2 = v(ph2) gt h
let a_si = (v(smp_in) gt h) & (v(smp_in_b) lt h)
let a_cm = (v(smp_cm) gt h) & (v(smp_cm_b) lt h)
let a_ref = (v(ref) gt h) & (v(ref_b) lt h)
let a_fb = (v(fb) gt h) & (v(fb_b) lt h)
let a_rst1 = (v(rst1) gt h) & (v(rst1_b) lt h)
let a_rst2 = (v(rst2) gt h) & (v(rst2_b) lt h)
let a_sh = (v(share) gt h) & (v(share_b) lt h)
let a_dp1 = (v(dp1) gt h) & (v(dp1_b) lt h)
let a_dp2 = (v(dp2) gt h) & (v(dp2_b) lt h)
let a_dm1 = (v(dm1) gt h) & (v(dm1_b) lt h)
let a_dm2 = (v(dm2) gt h) & (v(dm2_b) lt h)
let n_dmp = p_dp1 + p_dp2 + p_dm1 + p_dm2
let p_dmp = n_dmp gt 0.5
let p_rst = p_rst1 | p_rst2
let p_smp = p_si | p_cm | p_ref
let w_dmp = (v(dp1) gt h) | (v(dp2) gt h) | (v(dm1) gt h) | (v(dm2) gt h)
let w_rst = (v(rst1) gt h) | (v(rst2) gt h)
let w_sh = v(share) gt h
let w_si = v(smp_in) gt h
let w_clk = v(clk) gt h
let w_q = v(q) gt h
let w_dp2 = v(dp2) gt h

* ---- edges: r_ = rises, f_ = falls (1 at the first sample after the edge)
let r_dmp = p_dmp[1,nl] gt p_dmp[0,nl-1]
let f_dmp = p_dmp[1,nl] lt p_dmp[0,nl-1]
let r_rst = p_rst[1,nl] gt p_rst[0,nl-1]
let f_rst = p_rst[1,nl] lt p_rst[0,nl-1]
let r_sh = p_sh[1,nl] gt p_sh[0,nl-1]
let f_sh = p_sh[1,nl] lt p_sh[0,nl-1]
let r_si = p_si[1,nl] gt p_si[0,nl-1]
let f_si = p_si[1,nl] lt p_si[0,nl-1]
let ff_si = a_si[1,nl] lt a_si[0,nl-1]
let f_cm = p_cm[1,nl] lt p_cm[0,nl-1]
let ff_cm = a_cm[1,nl] lt a_cm[0,nl-1]
let f_az = p_az[1,nl] lt p_az[0,nl-1]
let r_az = p_az[1,nl] gt p_az[0,nl-1]
let r_cm = p_cm[1,nl] gt p_cm[0,nl-1]
let f_azg = p_azg[1,nl] lt p_azg[0,nl-1]
let r_azg = p_azg[1,nl] gt p_azg[0,nl-1]
let r_smp = p_smp[1,nl] gt p_smp[0,nl-1]
let r_fb = p_fb[1,nl] gt p_fb[0,nl-1]
let f_fb = p_fb[1,nl] lt p_fb[0,nl-1]
let r_st = p_st[1,nl] gt p_st[0,nl-1]
let f_st = p_st[1,nl] lt p_st[0,nl-1]
let r_ph1 = p_ph1[1,nl] gt p_ph1[0,nl-1]
let f_ph1 = p_ph1[1,nl] lt p_ph1[0,nl-1]
let r_ph2 = p_ph2[1,nl] gt p_ph2[0,nl-1]
let f_ph2 = p_ph2[1,nl] lt p_ph2[0,nl-1]
let rw_dmp = w_dmp[1,nl] gt w_dmp[0,nl-1]
let fw_dmp = w_dmp[1,nl] lt w_dmp[0,nl-1]
let rw_rst = w_rst[1,nl] gt w_rst[0,nl-1]
let fw_rst = w_rst[1,nl] lt w_rst[0,nl-1]
let rw_sh = w_sh[1,nl] gt w_sh[0,nl-1]
let fw_sh = w_sh[1,nl] lt w_sh[0,nl-1]
let rw_si = w_si[1,nl] gt w_si[0,nl-1]
let fw_si = w_si[1,nl] lt w_si[0,nl-1]
let rw_clk = w_clk[1,nl] gt w_clk[0,nl-1]
let ew_q = w_q[1,nl] ne w_q[0,nl-1]
let rw_dp2 = w_dp2[1,nl] gt w_dp2[0,nl-1]

* first edge of an edge vector E in [x1, x2): vecmin(tt + (1 - E*(tt ge x1)*(tt lt x2)))
* gives 1 s where there is none; missing_edges counts those. A state is read over
* 0.2 ns at the middle of the pulse that sets it, between that pulse's own edges.
let missing = 0
let gap_min = 1
let lerr = 0
let dt = 0.2e-9

* ---- RST / SHARE (conversion cycles 2..11, and 2 of the next)
let rst_min = 1
let sh_min = 1
compose cyc_a values 6 7 8 9 10 11 12 13 14 15 19
let i = 0
while i lt length(cyc_a)
  let n = cyc_a[i]
  let k = n - 4
  let tr = t0 + n*tc
  let tf = tr + tc/2
  let x1 = tr - 2e-9
  let x2 = tr + 20e-9
  let t_doff = vecmin(tt + (1 - f_dmp*(tt ge x1)*(tt lt x2)))
  let t_ron = vecmin(tt + (1 - r_rst*(tt ge tr)*(tt lt tf)))
  let t_roff = vecmin(tt + (1 - f_rst*(tt ge tr)*(tt lt tf)))
  let t_shon = vecmin(tt + (1 - r_sh*(tt ge tr)*(tt lt tf)))
  let wr1 = vecmin(tt + (1 - rw_rst*(tt ge tr)*(tt lt tf)))
  let wr2 = vecmin(tt + (1 - fw_rst*(tt ge tr)*(tt lt tf)))
  let ws1 = vecmin(tt + (1 - rw_sh*(tt ge tr)*(tt lt tf)))
  let x1 = tf - 2e-9
  let x2 = tf + 40e-9
  let t_shoff = vecmin(tt + (1 - f_sh*(tt ge x1)*(tt lt x2)))
  let t_don = vecmin(tt + (1 - r_dmp*(tt ge x1)*(tt lt x2)))
  let ws2 = vecmin(tt + (1 - fw_sh*(tt ge x1)*(tt lt x2)))
  let missing = missing + (t_doff gt 0.5) + (t_ron gt 0.5) + (t_roff gt 0.5) + (t_shon gt 0.5)
  let missing = missing + (t_shoff gt 0.5) + (t_don gt 0.5) + (wr1 gt 0.5) + (wr2 gt 0.5)
  let missing = missing + (ws1 gt 0.5) + (ws2 gt 0.5)
  * dump/rst, rst/share, share/dump, rst/dump
  let g1 = t_ron - t_doff
  let g2 = t_shon - t_roff
  let g3 = t_don - t_shoff
  let g4 = t_don - t_roff
  if g1 lt gap_min
    let gap_min = g1
  end
  if g2 lt gap_min
    let gap_min = g2
  end
  if g3 lt gap_min
    let gap_min = g3
  end
  if g4 lt gap_min
    let gap_min = g4
  end
  if wr2 - wr1 lt rst_min
    let rst_min = wr2 - wr1
  end
  if ws2 - ws1 lt sh_min
    let sh_min = ws2 - ws1
  end
  * in the middle of RST: the right cap alone is reset (rst_sel = 0,0,1,1,0,0,1,1,0,0
  * over cycles 2..11), SHARE and DUMP off
  let m = (k - 2) - 4*floor((k - 2)/4)
  let e1 = m lt 1.5
  if n gt 17
    let e1 = 1
  end
  let x1 = (wr1 + wr2)/2
  let w = (time ge x1)*(time lt x1 + dt)
  let v1 = vecmax(a_rst1*w)
  let v2 = vecmax(p_rst2*w)
  let v3 = vecmax(p_rst1*w)
  let v4 = vecmax(a_rst2*w)
  let lerr = lerr + (e1*((v1 lt 0.5) + (v2 gt 0.5)) + (1 - e1)*((v3 gt 0.5) + (v4 lt 0.5)))
  let lerr = lerr + (vecmax(p_sh*w) gt 0.5) + (vecmax(p_dmp*w) gt 0.5)
  * in the middle of SHARE: SHARE fully on, RST and DUMP off
  let x1 = (ws1 + ws2)/2
  let w = (time ge x1)*(time lt x1 + dt)
  let lerr = lerr + (vecmax(a_sh*w) lt 0.5) + (vecmax(p_rst*w) gt 0.5) + (vecmax(p_dmp*w) gt 0.5)
  let i = i + 1
end

* ---- strobe and DUMP (conversion cycles 1..12, 1..2 of the next)
let sd_min = 1
let sd_max = 0
let s2d_min = 1
let qm_min = 1
let dmp_min = 1
compose cyc_b values 5 6 7 8 9 10 11 12 13 14 15 16 18 19
let i = 0
while i lt length(cyc_b)
  let n = cyc_b[i]
  let k = n - 4
  let tr = t0 + n*tc
  let tf = tr + tc/2
  let x1 = tr - 3e-9
  let x2 = tr + 3e-9
  let t_clk = vecmin(tt + (1 - rw_clk*(tt ge x1)*(tt lt x2)))
  let t_st = vecmin(tt + (1 - r_st*(tt ge tr)*(tt lt tf)))
  let x2 = tf + 10e-9
  let t_stf = vecmin(tt + (1 - f_st*(tt ge t_st)*(tt lt x2)))
  let missing = missing + (t_clk gt 0.5) + (t_st gt 0.5) + (t_stf gt 0.5)
  if t_st - t_clk lt sd_min
    let sd_min = t_st - t_clk
  end
  if t_st - t_clk gt sd_max
    let sd_max = t_st - t_clk
  end
  * one strobe a cycle; while it is high, RST and DUMP are off
  let x1 = tr - 2e-9
  let x2 = tr + tc - 2e-9
  let e = r_st*(tt ge x1)*(tt lt x2)
  let lerr = lerr + abs(floor(mean(e)*length(e) + 0.5) - 1)
  let x1 = (t_st + t_stf)/2
  let w = (time ge x1)*(time lt x1 + dt)
  let lerr = lerr + (vecmax(p_rst*w) gt 0.5) + (vecmax(p_dmp*w) gt 0.5)
  if n ne 16
    let x1 = tf - 2e-9
    let x2 = tf + 40e-9
    let t_don = vecmin(tt + (1 - r_dmp*(tt ge x1)*(tt lt x2)))
    let t_q = vecmin(tt + (1 - ew_q*(tt ge t_st)*(tt lt t_don)))
    let missing = missing + (t_don gt 0.5) + (t_q gt 0.5)
    if t_don - t_st lt s2d_min
      let s2d_min = t_don - t_st
    end
    if t_don - t_q lt qm_min
      let qm_min = t_don - t_q
    end
  end
  if n lt 16
    let x1 = tf - 2e-9
    let x2 = tf + 40e-9
    let wd1 = vecmin(tt + (1 - rw_dmp*(tt ge x1)*(tt lt x2)))
    let x1 = tr + tc - 2e-9
    let x2 = tr + tc + 20e-9
    let wd2 = vecmin(tt + (1 - fw_dmp*(tt ge x1)*(tt lt x2)))
    let missing = missing + (wd1 gt 0.5) + (wd2 gt 0.5)
    if wd2 - wd1 lt dmp_min
      let dmp_min = wd2 - wd1
    end
    * in the middle of DUMP the right drive alone is on: dp1 dm1 dp2 dm2 in turn
    * from cycle 1; RST, SHARE, SMP and the strobe off
    let m = (k - 1) - 4*floor((k - 1)/4)
    let x1 = (wd1 + wd2)/2
    let w = (time ge x1)*(time lt x1 + dt)
    let v1 = vecmax(a_dp1*w)
    let v2 = vecmax(a_dm1*w)
    let v3 = vecmax(a_dp2*w)
    let v4 = vecmax(a_dm2*w)
    let lerr = lerr + (v1 ne (m eq 0)) + (v2 ne (m eq 1)) + (v3 ne (m eq 2)) + (v4 ne (m eq 3))
    let lerr = lerr + (vecmax(p_rst*w) gt 0.5) + (vecmax(p_sh*w) gt 0.5)
    let lerr = lerr + (vecmax(p_smp*w) gt 0.5) + (vecmax(p_st*w) gt 0.5)
  end
  let i = i + 1
end

* ---- SMP end (falls of n = 4, 17) and start (falls of n = 3, 16)
let smp_min = 1
let g_azazg = 1
let g_azgcm = 1
let g_cmsi = 1
let g_cmlead = 1
let g_azgfb = 1
let g_sifb = 1
let g_azgsi = 1
let g_azglead = 1
let ord_err = 0
compose cyc_c values 4 17
let i = 0
while i lt 2
  let n = cyc_c[i]
  let tf = t0 + n*tc + tc/2
  * 40 ns: with smp 3 ns late, fb closed beyond 20 ns at ss_cold (two missing edges);
  * the SMP end's five steps put it about 5 ns later again (no other edge of these
  * drives falls within 100 ns of the SMP end)
  let x1 = tf - 2e-9
  let x2 = tf + 40e-9
  let t_az = vecmin(tt + (1 - f_az*(tt ge x1)*(tt lt x2)))
  let t_cmf = vecmin(tt + (1 - ff_cm*(tt ge x1)*(tt lt x2)))
  let t_cm = vecmin(tt + (1 - f_cm*(tt ge x1)*(tt lt x2)))
  let t_azg = vecmin(tt + (1 - f_azg*(tt ge x1)*(tt lt x2)))
  let t_sif = vecmin(tt + (1 - ff_si*(tt ge x1)*(tt lt x2)))
  let t_si = vecmin(tt + (1 - f_si*(tt ge x1)*(tt lt x2)))
  let t_fbon = vecmin(tt + (1 - r_fb*(tt ge x1)*(tt lt x2)))
  let ws2 = vecmin(tt + (1 - fw_si*(tt ge x1)*(tt lt x2)))
  let x1 = tf - tc - 2e-9
  let x2 = tf - tc + 20e-9
  let t_fboff = vecmin(tt + (1 - f_fb*(tt ge x1)*(tt lt x2)))
  let t_sion = vecmin(tt + (1 - r_si*(tt ge x1)*(tt lt x2)))
  let t_azon = vecmin(tt + (1 - r_az*(tt ge x1)*(tt lt x2)))
  let t_azgon = vecmin(tt + (1 - r_azg*(tt ge x1)*(tt lt x2)))
  let t_cmon = vecmin(tt + (1 - r_cm*(tt ge x1)*(tt lt x2)))
  let t_smpon = vecmin(tt + (1 - r_smp*(tt ge x1)*(tt lt x2)))
  let ws1 = vecmin(tt + (1 - rw_si*(tt ge x1)*(tt lt x2)))
  let missing = missing + (t_az gt 0.5) + (t_cmf gt 0.5) + (t_cm gt 0.5) + (t_sif gt 0.5)
  let missing = missing + (t_si gt 0.5) + (t_fbon gt 0.5) + (t_fboff gt 0.5) + (t_sion gt 0.5)
  let missing = missing + (t_azon gt 0.5) + (t_smpon gt 0.5) + (ws1 gt 0.5) + (ws2 gt 0.5)
  let missing = missing + (t_azg gt 0.5) + (t_azgon gt 0.5) + (t_cmon gt 0.5)
  * end: az opens, then azg falls (the main gates back on the summing nodes while
  * smp_cm holds them at vcm), then smp_cm starts to open; smp_cm fully open, then
  * smp_in starts to open; fb closes after both smp_in and azg; every step >= 1 ns.
  * At the start fb opens first (logic_errors below)
  let g1 = t_azg - t_az
  let g5 = t_cmf - t_azg
  let g2 = t_sif - t_cm
  let g3 = t_fbon - t_si
  let g4 = t_sion - t_fboff
  let g6 = t_fbon - t_azg
  * azg rises with or before az, and >= 1 ns before smp_in starts to close; smp_cm
  * starts to close before smp_in does
  let g7 = t_sion - t_azgon
  let g8 = t_azon - t_azgon
  let g9 = t_sion - t_cmon
  if g1 lt g_azazg
    let g_azazg = g1
  end
  if g5 lt g_azgcm
    let g_azgcm = g5
  end
  if g2 lt g_cmsi
    let g_cmsi = g2
  end
  if g9 lt g_cmlead
    let g_cmlead = g9
  end
  if g6 lt g_azgfb
    let g_azgfb = g6
  end
  if g3 lt g_sifb
    let g_sifb = g3
  end
  if g7 lt g_azgsi
    let g_azgsi = g7
  end
  if g8 lt g_azglead
    let g_azglead = g8
  end
  let ord_err = ord_err + (g1 lt 1e-9) + (g5 lt 1e-9) + (g2 lt 1e-9) + (g6 lt 1e-9)
  let ord_err = ord_err + (g3 lt 1e-9) + (g7 lt 1e-9) + (g8 lt 0) + (g9 le 0)
  if g1 lt gap_min
    let gap_min = g1
  end
  if g2 lt gap_min
    let gap_min = g2
  end
  if g3 lt gap_min
    let gap_min = g3
  end
  if g4 lt gap_min
    let gap_min = g4
  end
  if g5 lt gap_min
    let gap_min = g5
  end
  if g6 lt gap_min
    let gap_min = g6
  end
  if g7 lt gap_min
    let gap_min = g7
  end
  let lerr = lerr + (t_azon lt t_fboff) + (t_smpon lt t_fboff)
  if ws2 - ws1 lt smp_min
    let smp_min = ws2 - ws1
  end
  * in the middle of SMP: smp_in, smp_cm, ref, az, azg on; fb, rst, dump, strobe off
  let x1 = (ws1 + ws2)/2
  let w = (time ge x1)*(time lt x1 + dt)
  let lerr = lerr + (vecmax(a_si*w) lt 0.5) + (vecmax(a_cm*w) lt 0.5) + (vecmax(a_ref*w) lt 0.5)
  let lerr = lerr + (vecmax(p_az*w) lt 0.5) + (vecmax(p_azg*w) lt 0.5) + (vecmax(p_fb*w) gt 0.5)
  let lerr = lerr + (vecmax(p_rst*w) gt 0.5) + (vecmax(p_dmp*w) gt 0.5) + (vecmax(p_st*w) gt 0.5)
  let i = i + 1
end
let lerr = lerr + ord_err

* ---- hold (n = 2), read in the middle of its ph1 pulse (clk high) and of its ph2 pulse
* (clk low): rst1, rst2, az, azg, smp_cm, fb on; smp_in, SHARE, DUMP off
let tr = t0 + 2*tc
let x1 = tr - 2e-9
let x2 = tr + tc - 2e-9
let a1 = vecmin(tt + (1 - r_ph1*(tt ge x1)*(tt lt x2)))
let a2 = vecmin(tt + (1 - f_ph1*(tt ge a1)*(tt lt x2)))
let a3 = vecmin(tt + (1 - r_ph2*(tt ge a2)*(tt lt x2)))
let a4 = vecmin(tt + (1 - f_ph2*(tt ge a3)*(tt lt x2 + 4e-9)))
let missing = missing + (a1 gt 0.5) + (a2 gt 0.5) + (a3 gt 0.5) + (a4 gt 0.5)
let x1 = (a1 + a2)/2
let w = (time ge x1)*(time lt x1 + dt)
let lerr = lerr + (vecmax(a_rst1*w) lt 0.5) + (vecmax(a_rst2*w) lt 0.5) + (vecmax(p_az*w) lt 0.5)
let lerr = lerr + (vecmax(p_azg*w) lt 0.5) + (vecmax(a_cm*w) lt 0.5) + (vecmax(a_fb*w) lt 0.5)
let lerr = lerr + (vecmax(p_si*w) gt 0.5) + (vecmax(p_sh*w) gt 0.5) + (vecmax(p_ph2*w) gt 0.5)
let x1 = (a3 + a4)/2
let w = (time ge x1)*(time lt x1 + dt)
let lerr = lerr + (vecmax(a_rst1*w) lt 0.5) + (vecmax(a_rst2*w) lt 0.5) + (vecmax(p_dmp*w) gt 0.5)
let lerr = lerr + (vecmax(p_azg*w) lt 0.5) + (vecmax(p_ph1*w) gt 0.5)
* fb closed without a break from the hold (n = 2) to the first SMP (fall of n = 3)
let x1 = t0 + 2*tc
let x2 = t0 + 3.5*tc - 2e-9
let e = f_fb*(tt ge x1)*(tt lt x2)
let lerr = lerr + floor(mean(e)*length(e) + 0.5)
* ---- between samples (n = 10), in the middle of its ph1 pulse: fb on, every SMP drive,
* az and azg off
let tr = t0 + 10*tc
let x1 = tr - 2e-9
let x2 = tr + tc - 2e-9
let a1 = vecmin(tt + (1 - r_ph1*(tt ge x1)*(tt lt x2)))
let a2 = vecmin(tt + (1 - f_ph1*(tt ge a1)*(tt lt x2)))
let missing = missing + (a1 gt 0.5) + (a2 gt 0.5)
let x1 = (a1 + a2)/2
let w = (time ge x1)*(time lt x1 + dt)
let lerr = lerr + (vecmax(a_fb*w) lt 0.5) + (vecmax(p_smp*w) gt 0.5) + (vecmax(p_az*w) gt 0.5)
let lerr = lerr + (vecmax(p_azg*w) gt 0.5)
* ---- no strobe where strobe_en = 0 (cycle 0: n = 4, 17): no strobe edge in the cycle
let x1 = t0 + 4*tc - 2e-9
let e = r_st*(tt ge x1)*(tt lt x1 + tc)
let lerr = lerr + floor(mean(e)*length(e) + 0.5)
let x1 = t0 + 17*tc - 2e-9
let e = r_st*(tt ge x1)*(tt lt x1 + tc)
let lerr = lerr + floor(mean(e)*length(e) + 0.5)

* ---- ph1 / ph2 gaps (n = 2..19)
let ph_min = 1
let n = 2
while n le 19
  let tr = t0 + n*tc
  let tf = tr + tc/2
  let x1 = tr - 2e-9
  let x2 = tr + 10e-9
  let a1 = vecmin(tt + (1 - f_ph2*(tt ge x1)*(tt lt x2)))
  let a2 = vecmin(tt + (1 - r_ph1*(tt ge x1)*(tt lt x2)))
  let x1 = tf - 2e-9
  let x2 = tf + 10e-9
  let a3 = vecmin(tt + (1 - f_ph1*(tt ge x1)*(tt lt x2)))
  let a4 = vecmin(tt + (1 - r_ph2*(tt ge x1)*(tt lt x2)))
  let missing = missing + (a1 gt 0.5) + (a2 gt 0.5) + (a3 gt 0.5) + (a4 gt 0.5)
  if a2 - a1 lt ph_min
    let ph_min = a2 - a1
  end
  if a4 - a3 lt ph_min
    let ph_min = a4 - a3
  end
  let n = n + 1
end

* ---- q arriving in the middle of DUMP (n = 19): q to the newly picked drive
let x1 = t0 + 19.5*tc + 20e-9
let x2 = x1 + 25e-9
let t_qi = vecmin(tt + (1 - ew_q*(tt ge x1)*(tt lt x2)))
let t_dr = vecmin(tt + (1 - rw_dp2*(tt ge x1)*(tt lt x2)))
let missing = missing + (t_qi gt 0.5) + (t_dr gt 0.5)
let q2d = t_dr - t_qi

* ---- overlaps of conflicting sets, counted up to that q flip
let t_ex = t0 + 19.5*tc + 20e-9
let wex = tt lt t_ex
let o1 = p_dmp & p_rst
let o2 = p_dmp & p_sh
let o3 = p_rst & p_sh
let o4 = p_fb & p_si
let o5 = p_dmp & p_smp
let o6 = n_dmp gt 1.5
let o7 = p_ph1 & p_ph2
let novl = o1[0] + o2[0] + o3[0] + o4[0] + o5[0] + o6[0] + o7[0]
let e = (o1[1,nl] gt o1[0,nl-1])*wex
let novl = novl + floor(mean(e)*length(e) + 0.5)
let e = (o2[1,nl] gt o2[0,nl-1])*wex
let novl = novl + floor(mean(e)*length(e) + 0.5)
let e = (o3[1,nl] gt o3[0,nl-1])*wex
let novl = novl + floor(mean(e)*length(e) + 0.5)
let e = (o4[1,nl] gt o4[0,nl-1])*wex
let novl = novl + floor(mean(e)*length(e) + 0.5)
let e = (o5[1,nl] gt o5[0,nl-1])*wex
let novl = novl + floor(mean(e)*length(e) + 0.5)
let e = (o6[1,nl] gt o6[0,nl-1])*wex
let novl = novl + floor(mean(e)*length(e) + 0.5)
let e = (o7[1,nl] gt o7[0,nl-1])*wex
let novl = novl + floor(mean(e)*length(e) + 0.5)

* ---- power-down (until pd is released 1 ns after the rise of n = 1): no drive on
let x2 = t0 + tc
let w = (time ge 1e-9)*(time lt x2)
let anyon = p_dmp | p_rst | p_sh | p_smp | p_fb | p_az | p_azg | p_st | p_ph1 | p_ph2
let pderr = vecmax(anyon*w)

* ---- clkgen's power over one whole conversion (n = 4..16, 13 clocks), its own supply
let x1 = t0 + 4*tc
let x2 = t0 + 17*tc
let w = (time ge x1)*(time lt x2)
let p_mw = -1e3*vsup*mean(vddc#branch*w)/mean(w)

* ---- pulses, however short, of RST, SHARE and the DUMP drives (n = 4..19): a drive
* counts as touched while its true net is above a quarter of the supply or its
* complement below three quarters, about where the core's lvt switches start to
* conduct; each cycle (from 2 ns before its rise) must hold exactly the pulses its
* lines ask for: RST of the cap named by rst_sel and SHARE where rs_en = 1 (n = 6..15,
* 19; rst_sel = 1 in n = 8, 9, 12, 13), one DUMP drive in the order dp1 dm1 dp2 dm2
* where dump_en = 1 (n = 5..15; n = 18, 19 carry the q flip and are read above), none
* elsewhere. A pulse is resolved to the solver's steps, which its edges shorten, on the
* 10 ps grid.
let uq_lo = vsup/4
let uq_hi = vsup - uq_lo
let u_r1 = (v(rst1) gt uq_lo) | (v(rst1_b) lt uq_hi)
let u_r2 = (v(rst2) gt uq_lo) | (v(rst2_b) lt uq_hi)
let u_sh = (v(share) gt uq_lo) | (v(share_b) lt uq_hi)
let u_dp1 = (v(dp1) gt uq_lo) | (v(dp1_b) lt uq_hi)
let u_dm1 = (v(dm1) gt uq_lo) | (v(dm1_b) lt uq_hi)
let u_dp2 = (v(dp2) gt uq_lo) | (v(dp2_b) lt uq_hi)
let u_dm2 = (v(dm2) gt uq_lo) | (v(dm2_b) lt uq_hi)
let ru_r1 = u_r1[1,nl] gt u_r1[0,nl-1]
let ru_r2 = u_r2[1,nl] gt u_r2[0,nl-1]
let ru_sh = u_sh[1,nl] gt u_sh[0,nl-1]
let ru_dp1 = u_dp1[1,nl] gt u_dp1[0,nl-1]
let ru_dm1 = u_dm1[1,nl] gt u_dm1[0,nl-1]
let ru_dp2 = u_dp2[1,nl] gt u_dp2[0,nl-1]
let ru_dm2 = u_dm2[1,nl] gt u_dm2[0,nl-1]
let nglitch = 0
let n = 4
while n le 19
  let x1 = t0 + n*tc - 2e-9
  let w = (tt ge x1)*(tt lt x1 + tc)
  let ers = (n ge 6)*(n le 15) + (n eq 19)
  let esl = (n eq 8) + (n eq 9) + (n eq 12) + (n eq 13)
  let c = ru_r1*w
  let nglitch = nglitch + abs(floor(mean(c)*length(c) + 0.5) - ers*(1 - esl))
  let c = ru_r2*w
  let nglitch = nglitch + abs(floor(mean(c)*length(c) + 0.5) - ers*esl)
  let c = ru_sh*w
  let nglitch = nglitch + abs(floor(mean(c)*length(c) + 0.5) - ers)
  if n le 17
    let ed = (n ge 5)*(n le 15)
    let m = (n - 5) - 4*floor((n - 5)/4)
    let c = ru_dp1*w
    let nglitch = nglitch + abs(floor(mean(c)*length(c) + 0.5) - ed*(m eq 0))
    let c = ru_dm1*w
    let nglitch = nglitch + abs(floor(mean(c)*length(c) + 0.5) - ed*(m eq 1))
    let c = ru_dp2*w
    let nglitch = nglitch + abs(floor(mean(c)*length(c) + 0.5) - ed*(m eq 2))
    let c = ru_dm2*w
    let nglitch = nglitch + abs(floor(mean(c)*length(c) + 0.5) - ed*(m eq 3))
  end
  let n = n + 1
end
let lerr = lerr + nglitch

* ---- RST's lines settled before hw3 starts RST: in each cycle where rs_en or rst_sel
* changes (n = 6, 8, 10, 12, 14, 16, 19), hw3's rise less the last change of the
* latches' outputs l_rs, l_sl, l_sln
let c_lrs = v(xdut.l_rs) gt h
let c_lsl = v(xdut.l_sl) gt h
let c_lsn = v(xdut.l_sln) gt h
let c_hw3 = v(xdut.hw3) gt h
let e_lat = (c_lrs[1,nl] ne c_lrs[0,nl-1]) | (c_lsl[1,nl] ne c_lsl[0,nl-1])
let e_lat = e_lat | (c_lsn[1,nl] ne c_lsn[0,nl-1])
let r_hw3 = c_hw3[1,nl] gt c_hw3[0,nl-1]
let lh_min = 1
compose cyc_d values 6 8 10 12 14 16 19
let i = 0
while i lt length(cyc_d)
  let tr = t0 + cyc_d[i]*tc
  let x1 = tr - 2e-9
  let x2 = tr + 20e-9
  let t_h3 = vecmin(tt + (1 - r_hw3*(tt ge x1)*(tt lt x2)))
  let t_lat = vecmax(tt*e_lat*(tt ge x1)*(tt lt x2))
  let missing = missing + (t_h3 gt 0.5) + (t_lat lt x1)
  if t_h3 - t_lat lt lh_min
    let lh_min = t_h3 - t_lat
  end
  let i = i + 1
end

let rst_ns = rst_min*1e9
let latch_hw3_ns = lh_min*1e9
let share_ns = sh_min*1e9
let strobe_delay_ns = sd_min*1e9
let strobe_delay_max_ns = sd_max*1e9
let strobe_to_dump_ns = s2d_min*1e9
let dump_ns = dmp_min*1e9
let smp_ns = smp_min*1e9
let nonoverlap_min_ns = gap_min*1e9
let q_to_drive_ns = q2d*1e9
let q_margin_ns = qm_min*1e9
let ph_gap_ns = ph_min*1e9
let az_azg_ns = g_azazg*1e9
let azg_cm_ns = g_azgcm*1e9
let cm_smpin_ns = g_cmsi*1e9
let cm_lead_ns = g_cmlead*1e9
let azg_fb_ns = g_azgfb*1e9
let smpin_fb_ns = g_sifb*1e9
let azg_smpin_ns = g_azgsi*1e9
let azg_lead_ns = g_azglead*1e9
* this run alone, then the worse of the runs so far
echo "run, lines $tlv s after the edge: rst_ns $&rst_ns share_ns $&share_ns strobe_delay_ns $&strobe_delay_ns strobe_delay_max_ns $&strobe_delay_max_ns strobe_to_dump_ns $&strobe_to_dump_ns"
echo "run, lines $tlv s after the edge: dump_ns $&dump_ns smp_ns $&smp_ns nonoverlap_min_ns $&nonoverlap_min_ns az_azg_ns $&az_azg_ns azg_cm_ns $&azg_cm_ns cm_smpin_ns $&cm_smpin_ns"
echo "run, lines $tlv s after the edge: azg_fb_ns $&azg_fb_ns smpin_fb_ns $&smpin_fb_ns azg_smpin_ns $&azg_smpin_ns azg_lead_ns $&azg_lead_ns cm_lead_ns $&cm_lead_ns order_errors $&ord_err"
echo "run, lines $tlv s after the edge: q_to_drive_ns $&q_to_drive_ns q_margin_ns $&q_margin_ns ph_gap_ns $&ph_gap_ns p_mw $&p_mw overlap_errors $&novl"
echo "run, lines $tlv s after the edge: pd_errors $&pderr logic_errors $&lerr missing_edges $&missing pulse_errors $&nglitch latch_hw3_ns $&latch_hw3_ns"
if rst_ns lt $w_rst_ns
  set w_rst_ns = "$&rst_ns"
end
if share_ns lt $w_share_ns
  set w_share_ns = "$&share_ns"
end
if strobe_delay_ns lt $w_strobe_delay_ns
  set w_strobe_delay_ns = "$&strobe_delay_ns"
end
if strobe_to_dump_ns lt $w_strobe_to_dump_ns
  set w_strobe_to_dump_ns = "$&strobe_to_dump_ns"
end
if dump_ns lt $w_dump_ns
  set w_dump_ns = "$&dump_ns"
end
if smp_ns lt $w_smp_ns
  set w_smp_ns = "$&smp_ns"
end
if nonoverlap_min_ns lt $w_nonoverlap_min_ns
  set w_nonoverlap_min_ns = "$&nonoverlap_min_ns"
end
if az_azg_ns lt $w_az_azg_ns
  set w_az_azg_ns = "$&az_azg_ns"
end
if azg_cm_ns lt $w_azg_cm_ns
  set w_azg_cm_ns = "$&azg_cm_ns"
end
if cm_smpin_ns lt $w_cm_smpin_ns
  set w_cm_smpin_ns = "$&cm_smpin_ns"
end
if azg_fb_ns lt $w_azg_fb_ns
  set w_azg_fb_ns = "$&azg_fb_ns"
end
if smpin_fb_ns lt $w_smpin_fb_ns
  set w_smpin_fb_ns = "$&smpin_fb_ns"
end
if azg_smpin_ns lt $w_azg_smpin_ns
  set w_azg_smpin_ns = "$&azg_smpin_ns"
end
if azg_lead_ns lt $w_azg_lead_ns
  set w_azg_lead_ns = "$&azg_lead_ns"
end
if cm_lead_ns lt $w_cm_lead_ns
  set w_cm_lead_ns = "$&cm_lead_ns"
end
if q_margin_ns lt $w_q_margin_ns
  set w_q_margin_ns = "$&q_margin_ns"
end
if ph_gap_ns lt $w_ph_gap_ns
  set w_ph_gap_ns = "$&ph_gap_ns"
end
if latch_hw3_ns lt $w_latch_hw3_ns
  set w_latch_hw3_ns = "$&latch_hw3_ns"
end
if strobe_delay_max_ns gt $w_strobe_delay_max_ns
  set w_strobe_delay_max_ns = "$&strobe_delay_max_ns"
end
if q_to_drive_ns gt $w_q_to_drive_ns
  set w_q_to_drive_ns = "$&q_to_drive_ns"
end
if p_mw gt $w_p_mw
  set w_p_mw = "$&p_mw"
end
let acc = $w_order_errors + ord_err
set w_order_errors = "$&acc"
let acc = $w_overlap_errors + novl
set w_overlap_errors = "$&acc"
let acc = $w_pd_errors + pderr
set w_pd_errors = "$&acc"
let acc = $w_logic_errors + lerr
set w_logic_errors = "$&acc"
let acc = $w_missing_edges + missing
set w_missing_edges = "$&acc"
let acc = $w_pulse_errors + nglitch
set w_pulse_errors = "$&acc"
destroy all
end
echo "rst_ns = $w_rst_ns"
echo "share_ns = $w_share_ns"
echo "strobe_delay_ns = $w_strobe_delay_ns"
echo "strobe_delay_max_ns = $w_strobe_delay_max_ns"
echo "strobe_to_dump_ns = $w_strobe_to_dump_ns"
echo "dump_ns = $w_dump_ns"
echo "smp_ns = $w_smp_ns"
echo "nonoverlap_min_ns = $w_nonoverlap_min_ns"
echo "az_azg_ns = $w_az_azg_ns"
echo "azg_cm_ns = $w_azg_cm_ns"
echo "cm_smpin_ns = $w_cm_smpin_ns"
echo "azg_fb_ns = $w_azg_fb_ns"
echo "smpin_fb_ns = $w_smpin_fb_ns"
echo "azg_smpin_ns = $w_azg_smpin_ns"
echo "azg_lead_ns = $w_azg_lead_ns"
echo "cm_lead_ns = $w_cm_lead_ns"
echo "order_errors = $w_order_errors"
echo "q_to_drive_ns = $w_q_to_drive_ns"
echo "q_margin_ns = $w_q_margin_ns"
echo "ph_gap_ns = $w_ph_gap_ns"
echo "p_mw = $w_p_mw"
echo "overlap_errors = $w_overlap_errors"
echo "pd_errors = $w_pd_errors"
echo "logic_errors = $w_logic_errors"
echo "missing_edges = $w_missing_edges"
echo "pulse_errors = $w_pulse_errors"
echo "latch_hw3_ns = $w_latch_hw3_ns"
.endc
.end
