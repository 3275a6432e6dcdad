// Test bench of the trim search task (tb/channel_seq.sv) with a behavioural comparator: the
// DAC code on the array's inputs is compared with a crossing that a chosen gain error sets.
// Plusargs: +gain_ppm=<ramp step error in ppm; +50000 = the ramps step 5 % too small>
// It prints the task's TRIM line and stops after the two trim conversions.
`timescale 1ns / 1ps
module trim_tb;
    logic clk = 1'b0, rst_n = 1'b0, comp = 1'b0;
    logic [17:0] oc;
    logic [31:0] o0, o1, o2;
    logic [30:0] o3;
    channel_seq dut (.i({rst_n, clk, comp}), .oc, .o0, .o1, .o2, .o3);

    integer gain_ppm;
    integer code, conv, thr;
    logic [126:0] t;
    logic ts_q;

    always #25 clk = ~clk;
    assign t = {o3, o2, o1, o0};

    always_comb begin
        code = 0;
        for (int i = 0; i < 127; i++) code += t[i] ? 8 : 0;
        code += oc[2:0];
    end

    // conversion 0 is -0.45 V, conversion 1 is +0.45 V: the crossing lies at
    // 512 -+ 460.8 * (1 + gain), rounded up to the first code whose decision reads high
    always_comb begin
        if (conv == 0) thr = 512 - int'((64'sd460800 * (64'sd1000000 + 64'(gain_ppm))) / 64'sd1000000000);
        else           thr = 512 + int'((64'sd460800 * (64'sd1000000 + 64'(gain_ppm)) + 64'sd999999999) / 64'sd1000000000);
        comp = (code >= thr);
    end

    initial begin
        if (!$value$plusargs("gain_ppm=%d", gain_ppm)) gain_ppm = 0;
        conv = -1;
        ts_q = 1'b0;
        #40 rst_n = 1'b1;
        #20000 $display("TIMEOUT");
        $finish;
    end

    always @(posedge clk) begin
        ts_q <= oc[10];
        if (oc[10] && !ts_q) begin
            conv = conv + 1;
            if (conv == 2) begin
                #1 $finish;
            end
        end
    end
endmodule
