// adc_cosim: the logic as ngspice's d_cosim (Icarus) sees it: one input vector and one
// output vector (d_cosim's vector ports are listed MSB first in the deck).
//   din  = {clk, rst_n, pd, shape_en, q}
//   dout = {smp, dump_en, cand_p, cand_m, rs_en, rst_sel, strobe_en, hold, pre, valid,
//           code[11:0]}
// Outputs change TCQ after the clock edge: the earliest clock-to-output of a
// sky130_fd_sc_hd flop at the fast corner, since the clock generator's line latches must
// hold off the earliest change, not the typical one.
`timescale 1ns/1ps
module adc_cosim #(
    parameter real TCQ = 0.25
) (
    input  logic [4:0]  din,
    output logic [21:0] dout
);
    logic smp, dump_en, cand_p, cand_m, rs_en, rst_sel, strobe_en, hold, pre, valid;
    logic [11:0] code;

    adc_ctrl u_ctrl (
        .clk(din[4]), .rst_n(din[3]), .pd(din[2]), .shape_en(din[1]), .q(din[0]),
        .smp, .dump_en, .cand_p, .cand_m, .rs_en, .rst_sel, .strobe_en, .hold, .pre,
        .valid, .code
    );

    assign #(TCQ) dout = {smp, dump_en, cand_p, cand_m, rs_en, rst_sel, strobe_en, hold,
                          pre, valid, code};
endmodule
