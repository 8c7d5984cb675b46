// adc_model: real-number model of the mismatch-shaping SAR ADC's analog part, around the
// same logic (rtl/adc_ctrl.sv with rtl/selector.sv, unchanged), for long spectra and for the
// agreement with the transistor codes. Icarus Verilog (-g2012).
//
// All voltages are differential and relative to vcm; charges are those of the differential
// summing-node island, S = Q(xp side) - Q(xn side). Parameters come from block runs at one
// corner (model/params.py writes them, model/run.py turns them into the +par file).
//
// Capacitors. C1 = C (1 + alpha) and C2 = C (1 - alpha) float between plates a and b; each
// plate has a parasitic Cpa, Cpb to fixed nodes. A cap charged to V holds its plates at
// +/- V/2 about vcm, so moving it onto the summing nodes brings C V + (Cpa + Cpb) V / 4 a
// side: its effective weight is Ce = C + (Cpa + Cpb)/4, which SHARE uses too. Ci is the
// integrating cap a side, Cx each summing node's own parasitic.
//
// Phases, as the clock generator runs them from the logic's lines:
//   SMP end (fall of smp): the input is sampled on Ci:  S = Ci vs,  vs = samp(vin) + n_s,
//       samp() the sampler's and FLIP's transfer from a transient of the OTA and the
//       core (R24; model/run.py turns the output after FLIP into this charge), n_s of
//       sigma sqrt(2 kT/Ci); REF: V1 = V2 = Vref + n, sigma sqrt(kT/Ce) each; the auto-zero
//       error e_az of this conversion is drawn (sigma from .noise of the closed AZ loop,
//       R13, R23) and acts as an input offset of the OTA until the next sampling; the
//       two-part auto-zero carries az_rho of the last one on: e_az = az_rho e_az_last +
//       sqrt(1 - az_rho^2) n.
//   hold: the OTA holds  Ci vo + (Ci + Cx) vx = S,  vx = g(vo) + e_az + v_os,  g the inverse
//       of the OTA's static transfer vo = f(vx) from a DC sweep at the corner with a settled
//       auto-zero (R18), v_os what the auto-zero leaves beyond it: v_pd in the first
//       conversion after wake, v_pd + dv_az in the later ones (R25, R32).
//   The offset v_os is the converter's, as a mismatch sample sets it (block runs at that
//       sample): a settled xp - xn, so an OTA input offset of -v_os.
//   strobe: q = (vo + v_os + n_c > 0), n_c of sigma sqrt(vn_cmp^2 + vn_hold^2).
//   DUMP of cap t with decision p (+1: subtract): during DUMP
//       Ci vo + (Ci + Cx + 2 Ce_t) vx = S - 2 p Ce_t V_t + p Ci e1_t,  vx = g(vo) + e_az + v_os,
//       v_pd (in v_os) the per-dump offset (what a DUMP with no step leaves on the cap),
//       e1_t the part of a dump's output step that takes the sign of its decision (the
//       dp and dm sets of cap t delivering unlike charge, R26-R29); at its end the cap
//       keeps vx + n_d (the OTA's noise frozen on it, R23): V_t = -p (vx + n_d), and the
//       island keeps  S = S - 2 p Ce_t V_t_before + p Ci e1_t - 2 Ce_t (vx + n_d).
//   The held cap h floats while cap t dumps: its plates couple to t's plates and to the
//       outer plates op, on, so  V_h += (Kd dD_t + Ko_h dVo)/(4 Ce_h),  dD_t the change of
//       V_t over the dump, dVo the output's step, Kd = C(a_t,a_h) + C(b_t,b_h) - C(a_t,b_h)
//       - C(b_t,a_h), Ko_h = C(a_h,op) - C(a_h,on) - C(b_h,op) + C(b_h,on), from the
//       capacitance matrix of the extracted core; FLIP's move of the output reaches both
//       caps the same way.
//   RST: V_t = 0 + n (sigma sqrt(kT/Ce_t)).   SHARE: V1 = V2 = (Ce1 V1 + Ce2 V2)/(Ce1 + Ce2)
//       + n (sigma sqrt(kT/(Ce1 + Ce2))).
//   droop: a held cap (one that did not dump in a cycle) loses I_leak * T_clk / Ce of its V
//       each cycle, a fixed sign (the switches bench reads the leakage at a held plate).
// Noise terms: besides the codes, every conversion's error from each source, referred to
// the input (volts), is accumulated where that source enters the island's charge (e =
// dS / Ci), so decimate.py gives each term's in-band rms. The comparator's and the hold
// noise enter no charge; their terms are given apart from their sigmas.
// Gaussian draws: xorshift64* with Box-Muller, seeded by +seed: fixed and repeatable.
//
// Plusargs: +par=FILE +out=FILE +mode=dc|sine +in=FILE (dc: one vin a line, in volts)
//   +n=N +bin=K +amp=A +skip=M (sine: N recorded codes of A sin(2 pi K n / N) after M
//   conversions that are thrown away) +shape=0|1 +noise=0|1 +alpha=X +seed=S
//   +trace=1 (prints the output and both caps' voltages at every strobe)
`timescale 1ns/1ps
module adc_model;
    localparam real TCLK = 125.0;              // ns, 8 MHz
    localparam real KB = 1.380649e-23;
    localparam int  NSRC = 6;                  // error columns (see SRC_* below)
    localparam int  SRC_SAMP = 0, SRC_DAC = 1, SRC_AZ = 2, SRC_DUMP = 3, SRC_DROOP = 4,
                    SRC_PD = 5;
    localparam int  MAXN = 70000, MAXT = 1024;

    // ---------------- parameters (+par file) ----------------
    real c_nom = 2e-12;                        // C = (C1 + C2)/2 measured
    real cpe1 = 0.0, cpe2 = 0.0;               // (Cpa + Cpb)/4 of C1, C2
    real ci = 8e-12, cx = 0.0;                 // Ci and Cx, a side
    real vref = 1.0;                           // refp - refn
    real temp_k = 300.15;
    real az_sigma = 0.0, dump_sigma = 0.0;     // AZ error a conversion; OTA on a dumped cap
    real cmp_sigma = 0.0, hold_sigma = 0.0;    // comparator; OTA output at the strobe
    real cmp_os = 0.0, v_pd = 0.0;             // comparator offset; per-dump offset
    real dv_az = 0.0;                          // auto-zero residue, later conversions less the first
    real az_rho = 0.0;                         // share of the last AZ error carried on
    real e1_1 = 0.0, e1_2 = 0.0;               // polarity part of a dump's step, C1 and C2
    real leak = 0.0;                           // leakage of a held plate, A
    real kd = 0.0;                             // dumped cap's plates onto the held cap's, F
    real ko1 = 0.0, ko2 = 0.0;                 // outer plates onto C1's, C2's plates, F
    real ota_vx[MAXT], ota_vo[MAXT];           // static transfer, vo increasing
    int  n_ota = 0;
    real samp_vin[MAXT], samp_vs[MAXT];        // sampler transfer, vin increasing
    int  n_samp = 0;

    // ---------------- run options (+plusargs) ----------------
    real alpha = 0.0, amp = 0.0;
    int  noise = 0, shape = 1, nrec = 0, skip = 0, kbin = 1, seed = 1, trace = 0;
    string mode, parfile, outfile, infile;
    real vin_list[MAXN];
    int  n_in = 0;

    // ---------------- the logic, unchanged ----------------
    logic clk = 1'b0, rst_n, pd = 1'b1, shape_en, q = 1'b0;
    logic smp, dump_en, cand_p, cand_m, rs_en, rst_sel, strobe_en, hold, pre, valid;
    logic [11:0] code;
    adc_ctrl u_ctrl (.clk, .rst_n, .pd, .shape_en, .q, .smp, .dump_en, .cand_p, .cand_m,
                     .rs_en, .rst_sel, .strobe_en, .hold, .pre, .valid, .code);
    always #(TCLK/2) clk = ~clk;

    // ---------------- Gaussian draws ----------------
    longint unsigned rs = 64'h9E3779B97F4A7C15;
    function automatic real urand();           // (0, 1)
        longint unsigned x;
        rs = rs ^ (rs >> 12); rs = rs ^ (rs << 25); rs = rs ^ (rs >> 27);
        x = rs * 64'h2545F4914F6CDD1D;
        x = x >> 11;                           // 53 bits
        return (real'(x) + 0.5) / 9007199254740992.0;
    endfunction
    function automatic real randn();
        return $sqrt(-2.0 * $ln(urand())) * $cos(6.283185307179586 * urand());
    endfunction
    function automatic real draw(input real sigma);
        return (noise != 0) ? sigma * randn() : 0.0;
    endfunction

    // ---------------- tables ----------------
    // piecewise-linear interpolation, the end segments extended
    function automatic real interp(input real x, input int n, input int which);
        int lo, hi, mid;
        real x0, x1, y0, y1;
        lo = 0; hi = n - 1;
        if (which == 0) begin
            if (x <= ota_vo[0]) hi = 1; else if (x >= ota_vo[n-1]) lo = n - 2;
        end else begin
            if (x <= samp_vin[0]) hi = 1; else if (x >= samp_vin[n-1]) lo = n - 2;
        end
        while (hi - lo > 1) begin
            mid = (lo + hi) / 2;
            if ((which == 0 ? ota_vo[mid] : samp_vin[mid]) <= x) lo = mid; else hi = mid;
        end
        if (which == 0) begin x0 = ota_vo[lo]; x1 = ota_vo[hi]; y0 = ota_vx[lo]; y1 = ota_vx[hi]; end
        else            begin x0 = samp_vin[lo]; x1 = samp_vin[hi]; y0 = samp_vs[lo]; y1 = samp_vs[hi]; end
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction
    function automatic real g(input real vo);  // the OTA's input for an output vo
        return interp(vo, n_ota, 0);
    endfunction
    // vo such that ci*vo + k*(g(vo) + off) = t: a fixed point, which contracts by k*g'/ci
    // (about 2e-4 where the OTA has its gain), to 1 nV or 40 steps
    function automatic real settle(input real t, input real k, input real off);
        real vo, vn;
        vo = t / ci;
        for (int i = 0; i < 40; i++) begin
            vn = (t - k * (g(vo) + off)) / ci;
            if (vn - vo < 1e-9 && vo - vn < 1e-9) return vn;
            vo = vn;
        end
        return vo;
    endfunction

    // ---------------- analog state ----------------
    real s_isl = 0.0;                          // island charge
    real vo = 0.0;                             // output, differential
    real v1 = 0.0, v2 = 0.0;                   // DAC caps' voltages
    real d1[NSRC], d2[NSRC];                   // their parts from each error source
    real e_az = 0.0;
    real v_os = 0.0;                           // the OTA's residual offset this conversion
    real err[NSRC];                            // this conversion's errors, input-referred
    logic dumped_this_cycle = 1'b0;
    int  nconv = 0;                            // samplings so far
    real ce1, ce2, c1, c2;

    function automatic real ce_of(input logic cap);
        return cap ? ce2 : ce1;
    endfunction

    // records: codes and errors in conversion order
    int  codes[MAXN];
    real errs[MAXN][NSRC];
    int  ncode = 0, nerr = 0;

    task automatic hold_settle();
        vo = settle(s_isl, ci + cx, e_az + v_os);
    endtask

    // the end of sampling: the previous conversion is complete; sample, REF, FLIP
    always @(negedge smp) begin
        real v, vs, n;
        if (nconv > 0) begin
            // the threshold of the last strobe moved with e_az and v_os: -(Ci + Cx)/Ci e
            err[SRC_AZ] += -(ci + cx) / ci * e_az;
            err[SRC_PD] += -(ci + cx) / ci * v_os;
            if (nerr < MAXN) begin
                for (int s = 0; s < NSRC; s++) errs[nerr][s] = err[s];
                nerr++;
            end
        end
        for (int s = 0; s < NSRC; s++) begin err[s] = 0.0; d1[s] = 0.0; d2[s] = 0.0; end
        if (mode == "dc") v = (nconv < n_in) ? vin_list[nconv] : vin_list[n_in - 1];
        else v = amp * $sin(6.283185307179586 * kbin * (nconv - skip) / nrec);
        nconv++;
        vs = (n_samp > 0) ? interp(v, n_samp, 1) : v;
        n = draw($sqrt(2.0 * KB * temp_k / ci));
        err[SRC_SAMP] += n;
        s_isl = ci * (vs + n);
        n = draw($sqrt(KB * temp_k / ce1)); v1 = vref + n; d1[SRC_DAC] = n;
        n = draw($sqrt(KB * temp_k / ce2)); v2 = vref + n; d2[SRC_DAC] = n;
        // the auto-zero error: what the two-part loop carries on from the last one, and a
        // new draw; its variance stays az_sigma^2 (a first-order autoregressive sequence)
        e_az = az_rho * e_az + $sqrt(1.0 - az_rho * az_rho) * draw(az_sigma);
        v_os = (nconv == 1) ? v_pd : v_pd + dv_az;
        hold_settle();
        // FLIP moves the outputs from the auto-zero's rest to vo: the held caps see it
        v1 += ko1 * vo / (4.0 * ce1);
        v2 += ko2 * vo / (4.0 * ce2);
        dumped_this_cycle = 1'b1;              // both caps were on the references
    end

    // low half: DUMP
    always @(negedge clk) begin
        #3;
        if (dump_en && !pd) begin
            logic cap;
            real p, vt, ce, vx, nd, dsum, e1, vo0, dd;
            cap = q ? cand_p : cand_m;
            p = q ? 1.0 : -1.0;
            vt = cap ? v2 : v1;
            ce = ce_of(cap);
            // errors the cap's charge carries in: dS = -2 p Ce dV
            for (int s = 0; s < NSRC; s++)
                err[s] += -2.0 * p * ce * (cap ? d2[s] : d1[s]) / ci;
            e1 = cap ? e1_2 : e1_1;
            vo0 = vo;
            vo = settle(s_isl - 2.0 * p * ce * vt + p * ci * e1, ci + cx + 2.0 * ce, e_az + v_os);
            vx = g(vo) + e_az + v_os;
            nd = draw(dump_sigma);
            // the cap leaves with vx + nd on it: the island keeps the rest
            s_isl = s_isl - 2.0 * p * ce * vt + p * ci * e1 - 2.0 * ce * (vx + nd);
            err[SRC_AZ]   += -2.0 * ce * e_az / ci;
            err[SRC_PD]   += -2.0 * ce * v_os / ci + p * e1;
            err[SRC_DUMP] += -2.0 * ce * nd / ci;
            // the held cap's plates float: the dumped cap's plates (kd) and the outer plates
            // (ko, with the output's step) couple onto its difference
            dd = -p * (vx + nd) - vt;
            if (cap) begin
                v1 += (kd * dd + ko1 * (vo - vo0)) / (4.0 * ce1);
                v2 = -p * (vx + nd); for (int s = 0; s < NSRC; s++) d2[s] = 0.0;
            end else begin
                v2 += (kd * dd + ko2 * (vo - vo0)) / (4.0 * ce2);
                v1 = -p * (vx + nd); for (int s = 0; s < NSRC; s++) d1[s] = 0.0;
            end
            hold_settle();
            // droop of the cap that held through this cycle
            if (leak != 0.0) begin
                if (cap) begin v1 -= leak * TCLK * 1e-9 / ce1; d1[SRC_DROOP] -= leak * TCLK * 1e-9 / ce1; end
                else     begin v2 -= leak * TCLK * 1e-9 / ce2; d2[SRC_DROOP] -= leak * TCLK * 1e-9 / ce2; end
            end
        end
    end

    // high half: RST then SHARE, then the strobe 35 ns after the rise
    always @(posedge clk) begin
        #5;
        if (rs_en && !pd) begin
            real n, vs;
            n = draw($sqrt(KB * temp_k / ce_of(rst_sel)));
            if (rst_sel) begin v2 = n; for (int s = 0; s < NSRC; s++) d2[s] = 0.0; d2[SRC_DAC] = n; end
            else         begin v1 = n; for (int s = 0; s < NSRC; s++) d1[s] = 0.0; d1[SRC_DAC] = n; end
            vs = (ce1 * v1 + ce2 * v2) / (ce1 + ce2);
            for (int s = 0; s < NSRC; s++) begin
                d1[s] = (ce1 * d1[s] + ce2 * d2[s]) / (ce1 + ce2);
                d2[s] = d1[s];
            end
            n = draw($sqrt(KB * temp_k / (ce1 + ce2)));
            v1 = vs + n; v2 = v1;
            d1[SRC_DAC] += n; d2[SRC_DAC] = d1[SRC_DAC];
        end
        #30;
        if (strobe_en && !pd) begin
            q = (vo + cmp_os + draw($sqrt(cmp_sigma * cmp_sigma + hold_sigma * hold_sigma)) > 0.0);
            if (trace) $display("trace conv %0d t %0.1f ns vo %.7f v1 %.7f v2 %.7f q %0d",
                                nconv, $realtime, vo, v1, v2, q);
        end
    end

    always @(posedge clk) if (valid && ncode < MAXN) begin
        codes[ncode] = code;
        ncode++;
    end

    // ---------------- parameters, inputs, run ----------------
    task automatic read_par(input string fname);
        int fd, r, k;
        string key;
        real val;
        fd = $fopen(fname, "r");
        if (fd == 0) begin $display("adc_model: cannot open %s", fname); $fatal(1); end
        while (!$feof(fd)) begin
            r = $fscanf(fd, "%s %f\n", key, val);
            if (r != 2) begin
                if ($feof(fd)) break;
                $display("adc_model: garbled line in %s", fname); $fatal(1);
            end
            if (key == "c") c_nom = val;
            else if (key == "cpe1") cpe1 = val;
            else if (key == "cpe2") cpe2 = val;
            else if (key == "ci") ci = val;
            else if (key == "cx") cx = val;
            else if (key == "vref") vref = val;
            else if (key == "temp_k") temp_k = val;
            else if (key == "az_sigma") az_sigma = val;
            else if (key == "dump_sigma") dump_sigma = val;
            else if (key == "cmp_sigma") cmp_sigma = val;
            else if (key == "hold_sigma") hold_sigma = val;
            else if (key == "cmp_os") cmp_os = val;
            else if (key == "v_pd") v_pd = val;
            else if (key == "dv_az") dv_az = val;
            else if (key == "az_rho") az_rho = val;
            else if (key == "e1_1") e1_1 = val;
            else if (key == "e1_2") e1_2 = val;
            else if (key == "leak") leak = val;
            else if (key == "kd") kd = val;
            else if (key == "ko1") ko1 = val;
            else if (key == "ko2") ko2 = val;
            else if (key == "ota") begin          // ota N, then N lines: vo vx
                n_ota = $rtoi(val);
                for (k = 0; k < n_ota; k++)
                    if ($fscanf(fd, "%f %f\n", ota_vo[k], ota_vx[k]) != 2) begin
                        $display("adc_model: short ota table"); $fatal(1);
                    end
            end else if (key == "samp") begin     // samp N, then N lines: vin vs
                n_samp = $rtoi(val);
                for (k = 0; k < n_samp; k++)
                    if ($fscanf(fd, "%f %f\n", samp_vin[k], samp_vs[k]) != 2) begin
                        $display("adc_model: short samp table"); $fatal(1);
                    end
            end else begin
                $display("adc_model: unknown parameter %s", key); $fatal(1);
            end
        end
        $fclose(fd);
        if (n_ota < 2) begin $display("adc_model: no OTA transfer"); $fatal(1); end
        for (k = 1; k < n_ota; k++) if (ota_vo[k] <= ota_vo[k-1]) begin
            $display("adc_model: the OTA table's vo does not rise at row %0d", k); $fatal(1);
        end
        for (k = 1; k < n_samp; k++) if (samp_vin[k] <= samp_vin[k-1]) begin
            $display("adc_model: the sampler table's vin does not rise at row %0d", k); $fatal(1);
        end
    endtask

    task automatic write_out();
        int fd;
        fd = $fopen(outfile, "w");
        if (fd == 0) begin $display("adc_model: cannot write %s", outfile); $fatal(1); end
        $fdisplay(fd, "# adc_model: mode %s, shape %0d, noise %0d, alpha %g, seed %0d", mode, shape, noise, alpha, seed);
        $fdisplay(fd, "# columns: code e_samp e_dac e_az e_dump e_droop e_pd");
        for (int i = 0; i < ncode && i < nerr; i++) begin
            if (mode == "sine" && i < skip) continue;
            $fdisplay(fd, "%0d %.6e %.6e %.6e %.6e %.6e %.6e", codes[i], errs[i][0], errs[i][1],
                      errs[i][2], errs[i][3], errs[i][4], errs[i][5]);
        end
        $fclose(fd);
    endtask

    int total;
    initial begin
        int fd;
        real v;
        if (!$value$plusargs("par=%s", parfile)) begin $display("adc_model: no +par"); $fatal(1); end
        if (!$value$plusargs("out=%s", outfile)) begin $display("adc_model: no +out"); $fatal(1); end
        if (!$value$plusargs("mode=%s", mode)) mode = "sine";
        void'($value$plusargs("alpha=%f", alpha));
        void'($value$plusargs("noise=%d", noise));
        void'($value$plusargs("shape=%d", shape));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("trace=%d", trace));
        rs = rs ^ (64'(seed) * 64'hD1B54A32D192ED03);
        repeat (4) void'(urand());
        read_par(parfile);
        c1 = c_nom * (1.0 + alpha); c2 = c_nom * (1.0 - alpha);
        ce1 = c1 + cpe1; ce2 = c2 + cpe2;
        shape_en = (shape != 0);
        if (mode == "dc") begin
            if (!$value$plusargs("in=%s", infile)) begin $display("adc_model: no +in"); $fatal(1); end
            fd = $fopen(infile, "r");
            if (fd == 0) begin $display("adc_model: cannot open %s", infile); $fatal(1); end
            while (!$feof(fd) && n_in < MAXN) begin
                if ($fscanf(fd, "%f\n", v) == 1) begin vin_list[n_in] = v; n_in++; end
                else if (!$feof(fd)) begin $display("adc_model: garbled input"); $fatal(1); end
            end
            $fclose(fd);
            if (n_in == 0) begin $display("adc_model: no inputs"); $fatal(1); end
            total = n_in;
        end else if (mode == "sine") begin
            if (!$value$plusargs("n=%d", nrec) || !$value$plusargs("bin=%d", kbin)
                || !$value$plusargs("amp=%f", amp)) begin
                $display("adc_model: sine needs +n +bin +amp"); $fatal(1);
            end
            void'($value$plusargs("skip=%d", skip));
            total = skip + nrec;
            if (total > MAXN) begin $display("adc_model: too many conversions"); $fatal(1); end
        end else begin
            $display("adc_model: unknown mode %s", mode); $fatal(1);
        end
        // as the transistor deck: rst_n low from the start (an edge, for the asynchronous
        // resets), pd and rst_n released at 30 ns
        #1 rst_n = 1'b0;
        #29 pd = 1'b0; rst_n = 1'b1;
        wait (ncode >= total && nerr >= total);
        write_out();
        $display("adc_model: %0d codes", ncode);
        $finish;
    end
endmodule
