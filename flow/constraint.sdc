# adc_ctrl (with its selector): the logic of the 12-bit mismatch-shaping SAR ADC.
# Times in ns, loads in pF (the sky130_fd_sc_hd Liberty units).

# 8 MHz: one conversion is 13 of these cycles
create_clock -name clk -period 125.0 [get_ports clk]

# 5 % derate, early and late, on cells and nets (clock and data)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers as in spice/adc.spice: buf_2 on clk, buf_4 on pd (it feeds four blocks), buf_1
# on the others; every output sees about 10 fF (a kit latch's D pin in the clock
# generator, the OTA's or2 or the host's register, and their wires)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports pd]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {rst_n shape_en q}]
set_load 0.010 [all_outputs]

# q: the comparator's SR latch output. It changes at the strobe, which the clock generator
# puts at least 30 ns after the rise (row clk_strobe), and has settled 50 ns after the rise
# (the strobe at about 40 ns, the comparator's 5 ns decision, row cmp_delay, and 5 ns to
# spare); the logic registers it at the next rise.
set_input_delay -clock clk -max 50.0 [get_ports q]
set_input_delay -clock clk -min 30.0 [get_ports q]

# pd and rst_n act asynchronously (set and reset of the flops) and only their release is
# synchronised or met with a reset value on D; shape_en is static through a conversion.
# Each keeps a bound of 10 ns from its pin to the flops it reaches, with no hold check.
set async_in [get_ports {pd rst_n shape_en}]
set_input_delay -clock clk 0.0 $async_in
# asynchronous or static inputs: a 10 ns bound to every flop, clock latency aside
set_max_delay 10.0 -ignore_clock_latency -from $async_in
# asynchronous or static inputs: no hold relation to clk
set_false_path -hold -from $async_in

# Lines to the clock generator's latches (and pre to the OTA's power-down gate), each
# measured from the clk pin of this block. The bounds here: no change earlier than 0.05 ns
# after the edge (-min -0.05), the earliest that benches/clkgen_tb.sp applies, and stable
# 5 ns before the next edge of the other sense (-max 125 - 57.5 = 67.5 ns), the
# architecture's rule for a phase that closes a switch from the falling edge on.
# benches/clkgen_tb.sp proves the clock generator with every line (smp from the fall)
# changing 0.05 and 3.5 ns after its edge; flow/figures.py counts the routed lines outside
# that window (c2q_errors). rs_en and rst_sel also set RST in the same high half, which
# spice/clkgen.spice starts at hw3, late enough for lines at 3.5 ns: the -max bound here
# does not cover that, the window does.
set rise_lines [get_ports {dump_en cand_p cand_m rs_en rst_sel strobe_en hold pre}]
set_output_delay -clock clk -max 67.5 $rise_lines
set_output_delay -clock clk -min -0.05 $rise_lines
# smp is registered at the falling edge: the same window from the fall
set_output_delay -clock clk -clock_fall -max 67.5 [get_ports smp]
set_output_delay -clock clk -clock_fall -min -0.05 [get_ports smp]

# code and valid to the host, which registers them at the rise: 25 ns of the period kept
# for the host's wiring and setup
set host_out [get_ports {code[*] valid}]
set_output_delay -clock clk -max 25.0 $host_out
set_output_delay -clock clk -min 0.0 $host_out
