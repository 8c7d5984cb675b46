// logic_tb: self-checking bench of the logic (adc_ctrl with its selector) around an ideal
// real-number stand-in of the analog core. Prints each failure, then `failures = N`.
//
// The stand-in follows the lines as the clock generator would: the integrator residue r
// (volts, differential) is sampled from vin at the fall that ends smp; DUMP in a low half
// subtracts p * 0.5 * (C_t/C) * V_t and empties that cap; RST in a high half empties the
// cap rst_sel names and SHARE then averages the charge of C1 = C(1+alpha) and
// C2 = C(1-alpha); the strobe 35 ns into a high half sets q = (r > 0).
// Its own reference of the selection rule (eq. 1 of Coe and Moon, "Mismatch-Shaping
// Successive-Approximation ADC", section 3, with the target T = -(I2 + I1) of a second-order
// loop), written here apart from the RTL, says which cap each step must use.
// Cases: DC inputs over the range and beyond it (end codes, never wrapped); inputs whose
// decisions toggle every step; alpha = 0 and +/-0.1 %; shaping off (C1 at every step);
// a -3 dBFS sine and a negative DC input for many conversions with the loop bounded;
// a pd pulse shorter than a clock period between two edges; pd released at every phase;
// the OTA's power-down (pre) released at least 4 clocks before the first sampling.
// NBITS = N bits a code: 12 is the converter; another N (run.sh runs 10) checks that the
// selector's cycles, widths and weights follow N, with NLONG conversions in the long runs.
`timescale 1ns/1ps
module logic_tb #(
    parameter int NBITS = 12,
    parameter int NLONG = 3000
);
    localparam real TCLK = 125.0;
    localparam int  FS = 1 << NBITS;              // 2^N codes; E and I in alpha*FS*2^-N units
    localparam real LSB = 2.0 / FS;
    localparam int  WAKE = 7;

    logic clk = 1'b0, rst_n = 1'b0, pd = 1'b0, shape_en = 1'b1, q = 1'b0;
    logic smp, dump_en, cand_p, cand_m, rs_en, rst_sel, strobe_en, hold, pre, valid;
    logic [NBITS-1:0] code;

    adc_ctrl #(.NBITS(NBITS), .WAKE(WAKE)) dut (.*);

    always #(TCLK/2) clk = ~clk;

    int failures = 0;
    task automatic fail(input string msg);
        failures++;
        $display("FAIL %0t ns: %s", $time, msg);
    endtask

    // state of the reference of the selection rule (below)
    longint e_ref = 0, s_ref = 0, i1_ref = 0, i2_ref = 0;
    logic   t1_ref = 1'b0;
    int     sel_errors = 0, nsteps = 0;

    // ---------------- the stand-in of the analog core ----------------
    real alpha = 0.0;        // C1 = 1 + alpha, C2 = 1 - alpha (units of C)
    real vin = 0.0;          // differential input, volts (full scale +/-1 V)
    real r = 0.0;            // integrator residue, volts
    real v1 = 1.0, v2 = 1.0; // DAC cap voltages, units of Vref = 1 V
    int  step = 0;           // DUMP step of this conversion
    logic [NBITS-1:0] used;  // caps used by the steps, 1 = C2, bit N-1 = step 1
    logic [NBITS-1:0] pdec;  // decisions seen at the strobes, bit N-1 = p(1)
    int  nstrobe = 0;
    real t_smp_rise = -1.0;

    logic [NBITS-1:0] pdec_prev, used_prev;
    always @(posedge smp) t_smp_rise = $realtime;
    // the end of sampling: the previous conversion is complete
    always @(negedge smp) if (!pd) begin
        pdec_prev = pdec; used_prev = used;
        r = vin; v1 = 1.0; v2 = 1.0; step = 0; nstrobe = 0; used = '0; pdec = '0;
    end
    // pre (the OTA's power-down) is high while asleep, rises only with pd or reset, and
    // falls at least 4 clocks before the first sampling after a wake (the auto-zero lead)
    real t_pre_fall = -1.0;
    logic woke = 1'b0;
    always @(negedge pre) begin t_pre_fall = $realtime; woke = 1'b1; end
    always @(posedge pre) if (!(pd || !rst_n)) fail("pre rose while awake");
    always @(posedge clk) #1 if ((pd || !rst_n) && pre !== 1'b1) fail("pre low while asleep");
    always @(posedge smp) begin
        if (pre !== 1'b0) fail("sampling starts with the OTA in power-down");
        else if (woke && $realtime - t_pre_fall < 4.0 * TCLK)
            fail($sformatf("pre fell only %f ns before the first sampling", $realtime - t_pre_fall));
        woke = 1'b0;
    end
    // power-down drops the conversion under way, and its estimate, in the RTL too
    logic hold_mid = 1'b1, pd_since = 1'b0;
    always @(posedge pd) begin
        step = 0; e_ref = 0; s_ref = 0; pd_since = 1'b1;
    end
    always @(negedge clk) begin hold_mid = hold; pd_since = pd; end
    // the rise after the Nth strobe ends the conversion: the loop takes its estimate
    always @(posedge clk) begin
        if (nstrobe == NBITS && step == NBITS - 1 && !hold_mid && !pd_since) begin
            ref_end_of_conversion();
            nstrobe = NBITS + 1;
        end
    end

    // low half: DUMP
    always @(negedge clk) begin
        #3;
        if (dump_en && !pd) begin
            logic cap;
            real c, v;
            cap = q ? cand_p : cand_m;
            c = cap ? 1.0 - alpha : 1.0 + alpha;
            v = cap ? v2 : v1;
            r = r - (q ? 1.0 : -1.0) * 0.5 * c * v;
            if (cap) v2 = 0.0; else v1 = 0.0;
            step++;
            if (step <= NBITS - 1) used[NBITS - step] = cap;
            ref_step(step, q, cap);
        end
    end

    // high half: RST then SHARE, then the strobe
    always @(posedge clk) begin
        #5;
        if (rs_en && !pd) begin
            real c1, c2, qq;
            if (rst_sel) v2 = 0.0; else v1 = 0.0;
            c1 = 1.0 + alpha; c2 = 1.0 - alpha;
            qq = c1 * v1 + c2 * v2;
            v1 = qq / (c1 + c2); v2 = v1;
        end
        #30;
        if (strobe_en && !pd) begin
            q = (r > 0.0);
            nstrobe++;
            if (nstrobe <= NBITS) pdec[NBITS - nstrobe] = q;
        end
    end

    // ---------------- reference of the selection rule ----------------
    function automatic longint absl(input longint x); return x < 0 ? -x : x; endfunction
    task automatic ref_step(input int k, input logic pq, input logic cap);
        longint w, tg, d1, d2, p;
        logic want;
        nsteps++;
        p  = pq ? 1 : -1;
        w  = longint'(1) << (NBITS - k);
        tg = -(i2_ref + i1_ref);
        if (!shape_en) want = 1'b0;
        else if (k == 1) want = (p * (tg >= 0 ? 1 : -1)) < 0;   // t(1) = p sign(T)
        else begin
            d1 = absl(e_ref + p * w * (1 - s_ref) - tg);
            d2 = absl(e_ref + p * w * (-1 - s_ref) - tg);
            want = (d1 < d2) ? 1'b0 : ((d2 < d1) ? 1'b1 : t1_ref);
        end
        if (cap !== want) begin
            sel_errors++;
            if (sel_errors <= 5)
                fail($sformatf("step %0d, p = %0d: cap C%0d dumped, the rule says C%0d",
                               k, p, cap + 1, want + 1));
        end
        if (k == 1) t1_ref = cap;
        e_ref += p * w * ((cap ? -1 : 1) - s_ref);
        s_ref += (cap ? -1 : 1);
    endtask
    task automatic ref_end_of_conversion();
        if (shape_en) begin
            i1_ref += e_ref;
            i2_ref += i1_ref;
        end
        e_ref = 0; s_ref = 0;
    endtask

    // ---------------- conversions ----------------
    function automatic int ideal_code(input real v);
        real x;
        x = (v + 1.0) / LSB;
        if (x < 0.0) return 0;
        if (x > FS - 1.0) return FS - 1;
        return $rtoi(x);
    endfunction

    int nvalid = 0;
    logic [NBITS-1:0] last_code;
    always @(posedge clk) if (valid) begin nvalid++; last_code = code; end

    // One conversion of vin: the next sampling takes vin; its code comes with the valid
    // at the rise after the following sampling. The conversion after it (stale input) is
    // tracked by the reference too, and not checked.
    task automatic convert(input real v, input int tol, output int got);
        vin = v;
        @(negedge smp);
        @(negedge smp);
        @(posedge clk);
        #1;
        if (!valid) fail("no valid where the code of a conversion was due");
        got = code;
        if (got !== pdec_prev)
            fail($sformatf("code %0d is not the strobed decisions %0d", got, pdec_prev));
        if (got - ideal_code(v) > tol || ideal_code(v) - got > tol)
            fail($sformatf("vin = %f V: code %0d, ideal %0d (tolerance %0d, alpha %f)",
                           v, got, ideal_code(v), tol, alpha));
    endtask

    real dc_in[12] = '{-0.9301, -0.5003, -0.2498, -0.0004, 0.0006, 0.2504, 0.4997, 0.9102,
                       1.2, -1.3, 0.6666, -0.3333};
    int got, imax1, imax2;
    real ph;

    initial begin
        #1 rst_n = 1'b0;
        #200 rst_n = 1'b1;

        // 1. alpha = 0: the codes of an ideal quantiser within 1 LSB; beyond full scale
        //    the end codes; 0.6666 and -0.3333 V make the decisions toggle every step.
        alpha = 0.0;
        foreach (dc_in[i]) convert(dc_in[i], 1, got);
        convert(1.2, 0, got);
        if (got != FS - 1) fail($sformatf("+1.2 V gave %0d, not the end code %0d", got, FS - 1));
        convert(-1.3, 0, got);
        if (got != 0) fail($sformatf("-1.3 V gave %0d, not the end code 0", got));

        // 2. alpha = +/-0.1 %: within 8 LSB per conversion (|E| < 1.4 alpha FS)
        alpha = 0.001;
        foreach (dc_in[i]) convert(dc_in[i], 8, got);
        alpha = -0.001;
        foreach (dc_in[i]) convert(dc_in[i], 8, got);

        // 3. a negative DC input and a -3 dBFS sine, NLONG conversions each: the loop's
        //    integrators stay bounded (|I| < 4 alpha FS = 4 FS units, 16384 at N = 12)
        alpha = 0.001;
        imax1 = 0; imax2 = 0;
        for (int n = 0; n < NLONG; n++) begin
            convert(-0.3721, 8, got);
            if (absl(dut.u_sel.i1) > imax1) imax1 = absl(dut.u_sel.i1);
            if (absl(dut.u_sel.i2) > imax2) imax2 = absl(dut.u_sel.i2);
        end
        if (imax1 > 4 * FS || imax2 > 4 * FS)
            fail($sformatf("negative DC: loop states reached %0d, %0d", imax1, imax2));
        imax1 = 0; imax2 = 0;
        for (int n = 0; n < NLONG; n++) begin
            convert(0.7071 * $sin(2.0 * 3.14159265358979 * n * 7.0 / NLONG), 8, got);
            if (absl(dut.u_sel.i1) > imax1) imax1 = absl(dut.u_sel.i1);
            if (absl(dut.u_sel.i2) > imax2) imax2 = absl(dut.u_sel.i2);
        end
        if (imax1 > 4 * FS || imax2 > 4 * FS)
            fail($sformatf("sine: loop states reached %0d, %0d", imax1, imax2));
        $display("loop states, sine: |I1| <= %0d, |I2| <= %0d (units alpha*FS/%0d)", imax1, imax2, FS);

        // 4. shaping off: C1 at every step (shape_en changes between conversions)
        @(negedge smp) shape_en = 1'b0;
        convert(0.4321, 8, got);
        if (used_prev[NBITS-1:1] !== '0) fail($sformatf("shape_en = 0 used caps %b", used_prev));
        convert(-0.1234, 8, got);
        @(negedge smp) shape_en = 1'b1;

        // 5. a pd pulse of 80 ns between two edges, mid-conversion: the conversion is
        //    discarded and the full wake wait runs again
        @(posedge smp); @(negedge smp);
        repeat (4) @(posedge clk);
        #10 pd = 1'b1;
        #80 pd = 1'b0;
        begin
            int n0;
            real t0;
            n0 = nvalid; t0 = $realtime;
            @(posedge smp);
            if ($realtime - t0 < (2 + WAKE) * TCLK)
                fail($sformatf("sampling restarted %f ns after a short pd pulse", $realtime - t0));
            if (nvalid != n0) fail("the conversion under a short pd pulse gave a code");
        end
        convert(0.2222, 8, got);

        // 6. pd released at 8 phases of the clock: sampling starts within 1.44 us
        for (int k = 0; k < 8; k++) begin
            real trel;
            #(17.0 + k * TCLK / 8.0) pd = 1'b1;
            #(3 * TCLK) ;
            #(k * TCLK / 8.0) pd = 1'b0;
            trel = $realtime;
            @(posedge smp);
            if ($realtime - trel > 1440.0)
                fail($sformatf("pd released at phase %0d/8: sampling starts after %f ns",
                               k, $realtime - trel));
            convert(-0.6543, 8, got);
        end

        $display("selection checked at %0d steps: %0d differ from the rule", nsteps, sel_errors);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #60_000_000;
        fail("time-out");
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
