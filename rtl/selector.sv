// selector: sequence selector of the mismatch-shaping SAR ADC.
//
// Two nominally equal DAC caps C1 = C(1+alpha) and C2 = C(1-alpha) share the reference
// charge each step and one of them dumps it into the integrator. The selector keeps E,
// the first-order estimate of this conversion's mismatch error (Coe and Moon,
// "Mismatch-Shaping Successive-Approximation ADC", section 3, eq. 1):
//     E = sum_k p(k) 2^(12-k) [ t(k) - sum_{j<k} t(j) ]      (units alpha*FS*2^-12)
// with t = +1 for C1, -1 for C2, and a second-order digital loop over past conversions:
//     I1 += E ; I2 += I1 ; T = -(I2 + I1)   (the target of the next conversion).
// At every step k and for each possible decision p(k) = +/-1 it picks the cap whose E
// after the step lies nearest T; a tie keeps t(1)'s side. At k = 1 this is
// t(1) = p(1) * sign(T). Both candidates go to the clock generator, where the
// comparator's latched decision picks one, gated by DUMP: no decision has to cross this
// logic between the strobe and DUMP.
// shape_en = 0: unshaped operation, C1 dumps at every step (a fixed sequence).
//
// Timing: all is registered at the rising edge of clk, where q (the decision strobed in
// the high half of the cycle that ends) is stable. A conversion is 13 cycles:
//   cycle 0: FLIP (low half); 1..11: DUMP k (low half); 2..11: RST + SHARE (high half);
//   1..12: strobe (high half); smp spans the low half of 12 and the high half of 0 and
//   is registered at the falling edge.
// run = 0 holds the sequence (wake wait, power-down) in a cycle 12 without strobe; the
// low half of the first cycle after run rises starts the first sampling.
`timescale 1ns/1ps
module selector #(
    parameter int EW = 16,            // E: |E| < 1.4 alpha*FS = 5734 units: 16 bits signed
    parameter int IW = 18             // I1, I2: bounded near 1 alpha*FS; saturating
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        shape_en,
    input  logic        q,            // comparator's latched decision, 1: p = +1
    output logic        smp,
    output logic        dump_en,      // this cycle dumps in its low half
    output logic        cand_p,       // cap dumped if q = 1 (0: C1, 1: C2)
    output logic        cand_m,       // cap dumped if q = 0
    output logic        rs_en,        // RST then SHARE in this cycle's high half
    output logic        rst_sel,      // the cap to reset (the one that dumped last)
    output logic        strobe_en,    // comparator strobe in this cycle's high half
    output logic        done,         // one cycle: bits hold a new conversion
    output logic [11:0] bits          // p(1..12) as 1/0, MSB first (offset binary code)
);
    logic [3:0]           cyc;        // the current cycle, 0..12
    logic                 nocode;     // no complete conversion behind cycle 12 yet
    logic signed [EW-1:0] e;          // eq. 1 estimate of this conversion
    logic signed [4:0]    s;          // sum of t(j) so far, -11..11
    logic signed [IW-1:0] i1, i2;     // loop integrators
    logic                 t1;         // t(1): 0 = C1, 1 = C2
    logic [11:0]          pb;         // decisions of this conversion, p(1) at bit 11

    // --- at the rise that ends cycle c: q = p(c), and step c (1..11) dumped t(c) --------
    logic t_c;                        // the cap that dumped in cycle c
    assign t_c = q ? cand_p : cand_m;

    function automatic int tv(input logic cap);   // t as +/-1
        return cap ? -1 : 1;
    endfunction

    int e_nx, s_nx, tgt;
    always_comb begin
        e_nx = e;
        s_nx = s;
        if (cyc >= 4'd1 && cyc <= 4'd11) begin
            // E += p(c) * 2^(12-c) * (t(c) - S)
            e_nx = e + (q ? 1 : -1) * (1 << (12 - cyc)) * (tv(t_c) - s);
            s_nx = s + tv(t_c);
        end
        tgt = -(int'(i2) + int'(i1));
    end

    // The cap for decision p at step k: E after the step nearest T; a tie keeps t(1).
    function automatic logic pick(input logic p, input int k, input int ec, input int sc,
                                  input int tg, input logic tie);
        int w, d1, d2;
        w  = (p ? 1 : -1) * (1 << (12 - k));
        d1 = ec + w * (1 - sc) - tg;      // t = +1 (C1)
        d2 = ec + w * (-1 - sc) - tg;     // t = -1 (C2)
        if (d1 < 0) d1 = -d1;
        if (d2 < 0) d2 = -d2;
        if (d1 < d2)      return 1'b0;
        else if (d2 < d1) return 1'b1;
        else              return tie;
    endfunction

    function automatic logic signed [IW-1:0] sat(input int x);
        int hi, lo;
        hi = (1 << (IW - 1)) - 1;
        lo = -(1 << (IW - 1));
        return (x > hi) ? IW'(hi) : ((x < lo) ? IW'(lo) : IW'(x));
    endfunction

    logic tie_now;                    // t(1), also at the rise where it is decided
    assign tie_now = (cyc == 4'd1) ? t_c : t1;
    logic [3:0] n;                    // the coming cycle
    assign n = (cyc == 4'd12) ? 4'd0 : cyc + 4'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cyc <= 4'd12; nocode <= 1'b1;
            e <= '0; s <= '0; i1 <= '0; i2 <= '0; t1 <= 1'b0; pb <= '0;
            dump_en <= 1'b0; cand_p <= 1'b0; cand_m <= 1'b0; rs_en <= 1'b0;
            rst_sel <= 1'b0; strobe_en <= 1'b0; done <= 1'b0; bits <= '0;
        end else if (!run) begin
            // held in cycle 12: the first cycle after run rises is this cycle 12,
            // without strobe, whose low half starts the first sampling
            cyc <= 4'd12; nocode <= 1'b1;
            e <= '0; s <= '0; pb <= '0; done <= 1'b0;
            dump_en <= 1'b0; rs_en <= 1'b0; strobe_en <= 1'b0;
        end else begin
            done <= 1'b0;
            cyc  <= n;
            if (cyc >= 4'd1) pb[4'd12 - cyc] <= q;
            if (cyc == 4'd1) t1 <= t_c;
            if (cyc == 4'd12) begin
                // the conversion is complete: code out, loop update, a fresh estimate
                nocode <= 1'b0;
                if (!nocode) begin
                    bits <= {pb[11:1], q};
                    done <= 1'b1;
                    if (shape_en) begin
                        i1 <= sat(int'(i1) + int'(e));
                        i2 <= sat(int'(i2) + int'(sat(int'(i1) + int'(e))));
                    end
                end
                e <= '0; s <= '0;
            end else begin
                e <= EW'(e_nx); s <= 5'(s_nx);
            end
            // lines of the coming cycle n
            dump_en   <= (n >= 4'd1) && (n <= 4'd11);
            rs_en     <= (n >= 4'd2) && (n <= 4'd11);
            strobe_en <= (n >= 4'd1) && (n <= 4'd12);
            rst_sel   <= t_c;
            if (!shape_en) begin
                cand_p <= 1'b0; cand_m <= 1'b0;
            end else if (n == 4'd1) begin
                cand_p <= (tgt < 0); cand_m <= !(tgt < 0);   // t(1) = p(1) sign(T)
            end else begin
                cand_p <= pick(1'b1, int'(n), e_nx, s_nx, tgt, tie_now);
                cand_m <= pick(1'b0, int'(n), e_nx, s_nx, tgt, tie_now);
            end
        end
    end

    // smp: from the fall of cycle 12 to the fall of cycle 0
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) smp <= 1'b0;
        else        smp <= run && (cyc == 4'd12);
    end
endmodule
