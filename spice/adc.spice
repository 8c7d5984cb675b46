* adc: top of the 12-bit mismatch-shaping SAR ADC (8 MHz clock, 13 clocks a code)
.subckt adc vdda vssa vddd vssd vinp vinn refp refn vcm clk pd rst_n shape_en
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
*
* --- analog blocks, first of all instances and in this order: core, OTA, comparator, bias.
* ngspice draws a mismatch sample's device deviations in the order in which the devices are
* instantiated, so a block run that starts with these same instances, in this order, draws
* the same deviations for them as the converter does at that sample (the model's block
* runs at a sample, model/params.py, rely on it; a deck that put one more device first would
* describe another chip). Nothing that draws may come before them.
Xcore vdda vssa vinp vinn refp refn vcm xp xn outp outn
+ smp_in smp_in_b smp_cm smp_cm_b ref ref_b fb fb_b rst1 rst1_b rst2 rst2_b share share_b dp1 dp1_b dm1 dm1_b dp2 dp2_b dm2 dm2_b capcore
Xota vdda vssa pd_ota ib_ota xp xn outp outn vcm az azg ph1 ph2 ota
Xcmp vdda vssa pd_l ib_cmp outp outn strobe q qb comparator
Xbias vdda vssa pd_l ib_ota ib_cmp bias
*
* --- boundary buffers in front of the analog blocks and the logic
* buf_2 on clk: it drives clkgen and the logic's bridge
Xbclk clk vssd vssd vddd vddd clk_l sky130_fd_sc_hd__buf_2
* buf_4 on pd: it drives the pd pins of four blocks (about 40 fF with wires)
Xbpd pd vssd vssd vddd vddd pd_l sky130_fd_sc_hd__buf_4
Xbrst rst_n vssd vssd vddd vddd rst_l sky130_fd_sc_hd__buf_1
Xbsh shape_en vssd vssd vddd vddd sh_l sky130_fd_sc_hd__buf_1
* the comparator's decision is read by the logic through its own buffer
Xbq q vssd vssd vddd vddd q_l sky130_fd_sc_hd__buf_1
*
* --- the logic, co-simulated
abin [clk_l rst_l pd_l sh_l q_l] [d_clk d_rst d_pd d_sh d_q] adc_in_bridge
.model adc_in_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
alogic [d_clk d_rst d_pd d_sh d_q] [d_smp d_dump_en d_cand_p d_cand_m d_rs_en d_rst_sel d_strobe_en d_hold d_pre d_valid d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] null adc_logic
.model adc_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/adc_cosim.vvp"]
aout [d_smp d_dump_en d_cand_p d_cand_m d_rs_en d_rst_sel d_strobe_en d_hold d_pre d_valid d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] [l_smp l_dump_en l_cand_p l_cand_m l_rs_en l_rst_sel l_strobe_en l_hold l_pre valid code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] adc_out_bridge
.model adc_out_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
* the logic's outputs to clkgen and the OTA's power-down: buf_1 each (one gate input each)
Xbo_smp l_smp vssd vssd vddd vddd smp sky130_fd_sc_hd__buf_1
Xbo_dump_en l_dump_en vssd vssd vddd vddd dump_en sky130_fd_sc_hd__buf_1
Xbo_cand_p l_cand_p vssd vssd vddd vddd cand_p sky130_fd_sc_hd__buf_1
Xbo_cand_m l_cand_m vssd vssd vddd vddd cand_m sky130_fd_sc_hd__buf_1
Xbo_rs_en l_rs_en vssd vssd vddd vddd rs_en sky130_fd_sc_hd__buf_1
Xbo_rst_sel l_rst_sel vssd vssd vddd vddd rst_sel sky130_fd_sc_hd__buf_1
Xbo_strobe_en l_strobe_en vssd vssd vddd vddd strobe_en sky130_fd_sc_hd__buf_1
Xbo_hold l_hold vssd vssd vddd vddd hold sky130_fd_sc_hd__buf_1
Xbo_pre l_pre vssd vssd vddd vddd pre sky130_fd_sc_hd__buf_1
* code and valid go from the bridge straight to the pins: in silicon the logic's own output
* flops drive the host's register (the flow sizes them) and no analog block sees them, so no
* kit buffer is simulated there
*
* --- the OTA's power-down and the clock generator
* the OTA's power-down: pd, or pre from the logic, which holds the OTA cut with its CMFB
* preset through the first part of the wake wait and releases it 4.5 clocks before the first
* sampling, so the core runs with az and azg closed before the first code (auto-zero lead).
* or2_1 on the digital supply; the OTA's own decode gates load it with about 10 fF
Xpdo pd_l pre vssd vssd vddd vddd pd_ota sky130_fd_sc_hd__or2_1
Xclkgen vddd vssd clk_l pd_l q qb smp dump_en cand_p cand_m rs_en rst_sel strobe_en hold
+ smp_in smp_in_b smp_cm smp_cm_b az azg ref ref_b fb fb_b rst1 rst1_b rst2 rst2_b share share_b dp1 dp1_b dm1 dm1_b dp2 dp2_b dm2 dm2_b strobe ph1 ph2 clkgen
* wire load estimate (removed once drawn): 30 fF on each integrator output (OTA to core and
* comparator), 20 fF on q and qb
Cw_outp outp vssa 30f
Cw_outn outn vssa 30f
Cw_q q vssd 20f
Cw_qb qb vssd 20f
.ends adc
