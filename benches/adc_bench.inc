* adc_bench.inc: the converter and its bench surroundings, shared by the convert, wake and
* pd decks (each adds its own pd and input sources). Supplies at the corner's vdd; references
* and vcm through 50 ohm; the 8 MHz clock through 50 ohm with 1 ns edges; rst_n released at
* 30 ns; shaping on.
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
