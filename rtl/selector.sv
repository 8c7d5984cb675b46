// selector: sequence selector of the mismatch-shaping SAR ADC.
//
// Two nominally equal DAC caps C1 = C(1+alpha) and C2 = C(1-alpha) share the reference
// charge each step and one of them dumps it into the integrator. The selector keeps E,
// the first-order estimate of this conversion's mismatch error (Coe and Moon,
// "Mismatch-Shaping Successive-Approximation ADC", section 3, eq. 1):
//     E = sum_k p(k) 2^(N-k) [ t(k) - sum_{j<k} t(j) ]       (units alpha*FS*2^-N)
// with t = +1 for C1, -1 for C2, and a second-order digital loop over past conversions:
//     I1 += E ; I2 += I1 ; T = -(I2 + I1)   (the target of the next conversion).
// At every step k and for each possible decision p(k) = +/-1 it picks the cap whose E
// after the step lies nearest T; a tie keeps t(1)'s side. At k = 1 this is
// t(1) = p(1) * sign(T). Both candidates go to the clock generator, where the
// comparator's latched decision picks one, gated by DUMP: no decision has to cross this
// logic between the strobe and DUMP.
// shape_en = 0: unshaped operation, C1 dumps at every step (a fixed sequence).
//
// N = NBITS bits a code (12 in this converter). Every step weight, cycle number and width
// below follows N; at N = 12 the logic is the converter's.
// Timing: all is registered at the rising edge of clk, where q (the decision strobed in
// the high half of the cycle that ends) is stable. A conversion is N + 1 cycles (13):
//   cycle 0: FLIP (low half); 1..N-1: DUMP k (low half); 2..N-1: RST + SHARE (high half);
//   1..N: strobe (high half); smp spans the low half of N and the high half of 0 and
//   is registered at the falling edge.
// run = 0 holds the sequence (wake wait, power-down) in a cycle N without strobe; the
// low half of the first cycle after run rises starts the first sampling.
`timescale 1ns/1ps
module selector #(
    parameter int NBITS = 12,         // bits a code, N
    parameter int EW = NBITS + 4,     // E: |E| < 1.4 alpha*FS = 1.4 2^N units (5734 at N = 12)
    parameter int IW = NBITS + 6      // I1, I2: bounded near 1 alpha*FS; saturating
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
    output logic [NBITS-1:0] bits     // p(1..N) as 1/0, MSB first (offset binary code)
);
    localparam int CW = $clog2(NBITS + 1);   // cycle counter: 0..N (4 bits at N = 12)
    localparam int SW = $clog2(NBITS) + 1;   // S: -(N-1)..N-1 signed (5 bits at N = 12)
    localparam logic [CW-1:0] LAST = CW'(NBITS);      // cycle N: the last strobe, smp
    localparam logic [CW-1:0] LASTD = CW'(NBITS - 1); // cycle N-1: the last DUMP

    logic [CW-1:0]        cyc;        // the current cycle, 0..N
    logic                 nocode;     // no complete conversion behind cycle N yet
    logic signed [EW-1:0] e;          // eq. 1 estimate of this conversion
    logic signed [SW-1:0] s;          // sum of t(j) so far, -(N-1)..N-1
    logic signed [IW-1:0] i1, i2;     // loop integrators
    logic                 t1;         // t(1): 0 = C1, 1 = C2
    logic [NBITS-1:0]     pb;         // decisions of this conversion, p(1) at bit N-1

    // --- at the rise that ends cycle c: q = p(c), and step c (1..N-1) dumped t(c) -------
    logic t_c;                        // the cap that dumped in cycle c
    assign t_c = q ? cand_p : cand_m;

    function automatic int tv(input logic cap);   // t as +/-1
        return cap ? -1 : 1;
    endfunction

    // Widths that hold every sum below exactly (the estimate never leaves EW bits: |E| <
    // sum_k k 2^(N-k) < 2 FS, and S 2^(N-k) < 2^(N+SW-1))
    localparam int TW = IW + 2;                                // T = -(I2 + I1)
    localparam int AW = ((EW > IW) ? EW : IW) + 2;             // I + E before saturation
    localparam int MW = (EW > TW) ? EW : TW;
    localparam int XW = ((MW > NBITS + SW) ? MW : NBITS + SW) + 2;   // X in pick()

    logic signed [EW-1:0] e_nx;       // E after the step of cycle c
    logic signed [SW-1:0] s_nx;       // S after the step of cycle c
    logic signed [EW-1:0] de;         // 2^(N-c) (t(c) - S)
    logic signed [TW-1:0] tgt;        // T
    always_comb begin
        e_nx = e;
        s_nx = s;
        de = (EW'(tv(t_c)) - EW'(s)) <<< (NBITS - int'(cyc));
        if (cyc >= CW'(1) && cyc <= LASTD) begin
            // E += p(c) * 2^(N-c) * (t(c) - S)
            e_nx = q ? e + de : e - de;
            s_nx = s + SW'(tv(t_c));
        end
        tgt = -(TW'(i2) + TW'(i1));
    end

    // The cap for decision p at step k: E after the step nearest T; a tie keeps t(1).
    // With w = p 2^(N-k) and X = E - w S - T, E after the step is T + X + w for C1
    // (t = +1) and T + X - w for C2: C1 is nearer when X and w differ in sign, C2 when
    // they share it, and X = 0 is the tie.
    function automatic logic pick(input logic p, input int k,
                                  input logic signed [EW-1:0] ec,
                                  input logic signed [SW-1:0] sc,
                                  input logic signed [TW-1:0] tg, input logic tie);
        logic signed [XW-1:0] ws, x;
        ws = XW'(sc) <<< (NBITS - k);     // 2^(N-k) S
        x  = XW'(ec) - (p ? ws : -ws) - XW'(tg);
        if (x == '0) return tie;
        return p ? (x > 0) : (x < 0);
    endfunction

    // I + E saturated to IW bits
    function automatic logic signed [IW-1:0] sat(input logic signed [AW-1:0] x);
        if (x[AW-1:IW-1] == '0 || x[AW-1:IW-1] == '1) return x[IW-1:0];
        return x[AW-1] ? {1'b1, {(IW-1){1'b0}}} : {1'b0, {(IW-1){1'b1}}};
    endfunction

    logic tie_now;                    // t(1), also at the rise where it is decided
    assign tie_now = (cyc == CW'(1)) ? t_c : t1;
    logic [CW-1:0] n;                 // the coming cycle
    assign n = (cyc == LAST) ? '0 : cyc + CW'(1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cyc <= LAST; nocode <= 1'b1;
            e <= '0; s <= '0; i1 <= '0; i2 <= '0; t1 <= 1'b0; pb <= '0;
            dump_en <= 1'b0; cand_p <= 1'b0; cand_m <= 1'b0; rs_en <= 1'b0;
            rst_sel <= 1'b0; strobe_en <= 1'b0; done <= 1'b0; bits <= '0;
        end else if (!run) begin
            // held in cycle N: the first cycle after run rises is this cycle N,
            // without strobe, whose low half starts the first sampling
            cyc <= LAST; nocode <= 1'b1;
            e <= '0; s <= '0; pb <= '0; done <= 1'b0;
            dump_en <= 1'b0; rs_en <= 1'b0; strobe_en <= 1'b0;
        end else begin
            done <= 1'b0;
            cyc  <= n;
            if (cyc >= CW'(1)) pb[NBITS - int'(cyc)] <= q;
            if (cyc == CW'(1)) t1 <= t_c;
            if (cyc == LAST) begin
                // the conversion is complete: code out, loop update, a fresh estimate
                nocode <= 1'b0;
                if (!nocode) begin
                    bits <= {pb[NBITS-1:1], q};
                    done <= 1'b1;
                    if (shape_en) begin
                        i1 <= sat(AW'(i1) + AW'(e));
                        i2 <= sat(AW'(i2) + AW'(sat(AW'(i1) + AW'(e))));
                    end
                end
                e <= '0; s <= '0;
            end else begin
                e <= e_nx; s <= s_nx;
            end
            // lines of the coming cycle n
            dump_en   <= (n >= CW'(1)) && (n <= LASTD);
            rs_en     <= (n >= CW'(2)) && (n <= LASTD);
            strobe_en <= (n >= CW'(1)) && (n <= LAST);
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

    // smp: from the fall of cycle N to the fall of cycle 0
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) smp <= 1'b0;
        else        smp <= run && (cyc == LAST);
    end
endmodule
