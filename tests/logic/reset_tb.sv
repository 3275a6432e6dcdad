// Reset test of the product logic (adc_ctrl, code_latch) in Icarus: with reset asserted at time 0
// and the clock running, every output must be known (no x or z) from 1 ns on, before any clock
// edge, and stay known through reset release and one conversion. Prints "reset_unknowns = N", the number of
// output bits found unknown at the checks, and "reset_checks = M", the number of checks made.
`timescale 1ns / 1ps
module reset_tb;
    logic clk = 1'b0, comp = 1'b0;
    logic rst_n;                   // unknown until the reset below drives it: a falling edge
    logic [9:0] preset = 10'd100, window = 10'd8;
    logic ts, hold_rst, start, count_en, last, hit, done;
    logic [9:0] count, code;
    logic [126:0] t;
    logic [2:0] b;
    integer unknowns = 0, checks = 0;

    adc_ctrl u_ctrl (.clk, .rst_n, .preset, .window, .ts, .hold_rst, .start, .count_en, .count,
                     .last, .t, .b);
    code_latch u_code (.clk, .rst_n, .start, .comp, .count_en, .count, .last, .code, .hit, .done);

    always #25 clk = ~clk;

    task automatic check;
        logic [156:0] all;
        all = {ts, hold_rst, start, count_en, last, count, t, b, code, hit, done};
        checks = checks + 1;
        for (int i = 0; i < $bits(all); i++) if (all[i] !== 1'b0 && all[i] !== 1'b1) unknowns = unknowns + 1;
    endtask

    initial begin
        rst_n = 1'b0;              // x to 0 at time 0: the asynchronous reset acts at once
        #1 check;                  // before any clock edge
        #29 check;                 // after the first rising edge (25 ns), reset held
        #100 check;                // reset still held
        rst_n = 1'b1;
        repeat (13) begin
            @(negedge clk) check;  // through one conversion of 3 + 8 clocks
            comp = (count >= 10'd104);
        end
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_checks = %0d", checks);
        $finish;
    end
endmodule
