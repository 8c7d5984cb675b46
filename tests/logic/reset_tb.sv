// reset_tb: the logic's reset test in Icarus. Every output must be known (no x or z) from
// the first clock edge under reset on, through reset, power-down, the wake wait and two
// conversions; q is driven by a toggling stand-in. Prints `x_outputs = N`: the number of
// output bits seen unknown at the sampling instants (both clock edges).
`timescale 1ns/1ps
module reset_tb;
    logic clk = 1'b0, rst_n, pd, shape_en, q;
    logic smp, dump_en, cand_p, cand_m, rs_en, rst_sel, strobe_en, hold, pre, valid;
    logic [11:0] code;
    adc_ctrl dut (.*);

    always #62.5 clk = ~clk;
    int x_outputs = 0, samples = 0;
    logic started = 1'b0;

    task automatic look();
        logic [21:0] o;
        o = {smp, dump_en, cand_p, cand_m, rs_en, rst_sel, strobe_en, hold, pre, valid, code};
        samples++;
        for (int i = 0; i < 22; i++)
            if (o[i] === 1'bx || o[i] === 1'bz) begin
                x_outputs++;
                if (x_outputs <= 10) $display("unknown output bit %0d at %0t ns", i, $time);
            end
    endtask
    always @(posedge clk) if (started) #1 look();
    always @(negedge clk) if (started) #1 look();
    // q toggles at each strobe's place, a known level from the start
    always @(posedge clk) #35 q = ~q;

    initial begin
        q = 1'b0; shape_en = 1'b1; pd = 1'b0;
        rst_n = 1'b0;                 // from x to 0: the asynchronous reset acts at once
        @(posedge clk) started = 1'b1;
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        repeat (40) @(posedge clk);
        pd = 1'b1;
        repeat (5) @(posedge clk);
        pd = 1'b0;
        repeat (40) @(posedge clk);
        if (samples < 100) begin
            $display("only %0d samples", samples);
            x_outputs = x_outputs + 1000;
        end
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end
endmodule
