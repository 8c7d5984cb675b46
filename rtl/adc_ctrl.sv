// adc_ctrl: power-down, wake and output control of the mismatch-shaping SAR ADC.
//
// pd (1 = power-down) reaches the analog blocks directly; here it sets the logic's
// power-down state asynchronously, so a pulse shorter than a clock period still stops
// the sequence and restarts the full wake wait, and only its release is synchronised
// (two flops). After the release the core is held in reset (hold) for WAKE cycles while
// the bias settles and the CMFB refreshes, then the selector runs: the low half of the
// next cycle starts the first sampling. Worst case from the release to the start of
// sampling: 1 cycle of phase + (2 + WAKE) cycles + half a cycle = 1.31 us at 8 MHz.
// pre keeps the OTA in power-down (core cut, CMFB preset) through power-down and the first
// part of the wait, and releases it AZ_LEAD + 0.5 cycles before the first sampling starts,
// so the OTA's core runs with its auto-zero closed for that long before the first sampling
// and the first code holds the settled correction (the correction still settling from its
// preset would recur at every dump of the first code). The bias has then had WAKE - AZ_LEAD
// + 2 cycles from the release to settle. pre is a flop: it drives the OTA's power-down
// through one gate, so it must not glitch.
// The output register takes each complete conversion; valid marks it for one cycle.
// The code is the SAR's own bits, so an input beyond full scale gives the end code.
`timescale 1ns/1ps
module adc_ctrl #(
    parameter int NBITS = 12,         // bits a code (the selector's N)
    parameter int WAKE = 7,           // cycles of wait after the synchronised release
    parameter int AZ_LEAD = 4         // cycles of the OTA's auto-zero before the first sampling
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        shape_en,
    input  logic        q,
    output logic        smp,
    output logic        dump_en,
    output logic        cand_p,
    output logic        cand_m,
    output logic        rs_en,
    output logic        rst_sel,
    output logic        strobe_en,
    output logic        hold,
    output logic        pre,
    output logic        valid,
    output logic [NBITS-1:0] code
);
    logic       asleep;               // asynchronous power-down state
    logic [1:0] sync;                 // release synchroniser
    logic [3:0] cnt;                  // wake counter
    logic       run;
    logic       sel_done;
    logic [NBITS-1:0] sel_bits;

    assign asleep = pd | !rst_n;

    always_ff @(posedge clk or posedge asleep) begin
        if (asleep) sync <= 2'b11;
        else        sync <= {sync[0], 1'b0};
    end

    always_ff @(posedge clk or posedge asleep) begin
        if (asleep) begin
            cnt <= 4'(WAKE);
            run <= 1'b0;
        end else if (sync[1]) begin
            cnt <= 4'(WAKE);
            run <= 1'b0;
        end else if (cnt != 4'd0) begin
            cnt <= cnt - 4'd1;
        end else begin
            run <= 1'b1;
        end
    end

    assign hold = !run;

    // cnt counts WAKE down to 0 and run rises one edge after 0; sampling starts in the low
    // half after that edge. pre falls at the edge where cnt steps from AZ_LEAD to
    // AZ_LEAD - 1, AZ_LEAD edges before run rises.
    always_ff @(posedge clk or posedge asleep) begin
        if (asleep) pre <= 1'b1;
        else        pre <= sync[1] || (!run && cnt > 4'(AZ_LEAD));
    end

    selector #(.NBITS(NBITS)) u_sel (
        .clk, .rst_n, .run, .shape_en, .q,
        .smp, .dump_en, .cand_p, .cand_m, .rs_en, .rst_sel, .strobe_en,
        .done(sel_done), .bits(sel_bits)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= sel_done && run;
            if (sel_done && run) code <= sel_bits;
        end
    end
endmodule
