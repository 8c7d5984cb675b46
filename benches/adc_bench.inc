* adc_bench.inc: the converter and its bench surroundings, shared by the convert, wake and
* pd decks (each adds its own pd and input sources). Supplies at the corner's vdd; references
* and vcm through 50 ohm; the 8 MHz clock through 50 ohm with 1 ns edges; rst_n released at
* 30 ns; shaping on. The code pins drive a register of the host: 5 fF each (estimate).
.include spice/adc.spice
.param vcmv=0.9
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vrefp refp_s 0 1.4
Rrefp refp_s refp 50
Vrefn refn_s 0 0.4
Rrefn refn_s refn 50
Vvcm vcm_s 0 {vcmv}
Rvcm vcm_s vcm 50
Vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
Rclk clk_s clk 50
Vrst rst_s 0 pwl(0 0 30n 0 31n {vdd})
Rrst rst_s rst_n 50
Vsh sh_s 0 {vdd}
Rsh sh_s shape_en 50
* inputs through 100 ohm a side
Rinp vinp_s vinp 100
Rinn vinn_s vinn 100
Rpd pd_s pd 50
Xadc vdda 0 vddd 0 vinp vinn refp refn vcm clk pd rst_n shape_en
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid adc
* the code pins drive a register of the host: 5 fF each (estimate)
Cl11 code11 0 5f
Cl10 code10 0 5f
Cl9 code9 0 5f
Cl8 code8 0 5f
Cl7 code7 0 5f
Cl6 code6 0 5f
Cl5 code5 0 5f
Cl4 code4 0 5f
Cl3 code3 0 5f
Cl2 code2 0 5f
Cl1 code1 0 5f
Cl0 code0 0 5f
Clv valid 0 5f
