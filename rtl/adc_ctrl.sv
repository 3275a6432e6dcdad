`timescale 1ns / 1ps
// adc_ctrl: conversion control of the skydualramp dual-ramp column ADC.
//
// One conversion is 3 + W clocks (W = window, codes on the ramp, 1 to 1023; 0 means all 1023,
// codes 0 to 1022: 3 + 1023 = 1026 clocks, 19.49 kS/s at 20 MHz):
//   clock 0 rising   DAC to mid-scale (512); TS rises (the columns sample); hold_rst high
//   clock 2 falling  TS falls (the sampler opens S1, S2, then S3, S4, then closes S5, S6)
//   clock 3 rising   DAC to PRESET: the ramp-start jump
//   clock 3 + n      DAC = PRESET + n; the columns' latches strobe on each falling edge
// The decision on the code of clock c is read at the rising edge of clock c + 1. The first three
// codes after the jump are blanked (count_en low), so the first counted decision is strobed
// 175 ns after the jump. The decision on the window's last code is read at the rising edge that
// starts the next conversion's clock 0: conversions follow each other with no idle clock.
//
// Tracking (review R21): TS is high for 125 ns, from clock 0 rising to clock 2 falling. The top
// plates settle through the accumulator's 5 kohm with a time constant of about 10 to 12 ns; in
// 75 ns they kept up to 2.2 mV of the previous sample at ss, in 125 ns it is below 0.1 LSB. The
// clock that this takes is code 1023's: a conversion that reads no high decision reads 1023, so
// the DAC never needs to reach 1023.
// TS has no glitch: a rising-edge register (ts_a, high for clocks 0 and 1) and a falling-edge
// register (ts_b, high from clock 0 falling to clock 2 falling) are ORed, and their edges never
// coincide.
//
// The thermometer decoder: T[i] = 1 for i < DAC[9:3] (127 unary cells of 8 units), B = DAC[2:0]
// (binary cells of 1, 2, 4 units). A high bit steers its cell into the rising ramp.
module adc_ctrl (
    input  logic         clk,
    input  logic         rst_n,      // asynchronous reset, active low
    input  logic [9:0]   preset,     // first code of the ramp window (0 for a full conversion)
    input  logic [9:0]   window,     // codes in the window, blanked ones included; 0 means 1023
    output logic         ts,         // sample phase to the columns' samplers
    output logic         hold_rst,   // clears the columns' hold buffers during clock 0
    output logic         start,      // high during clock 0: the code latches clear
    output logic         count_en,   // the decision read at the next rising edge is counted
    output logic [9:0]   count,      // the code whose decision is read at the next rising edge
    output logic         last,       // the decision read at the next rising edge ends the window
    output logic [126:0] t,          // thermometer bits to the ramp array
    output logic [2:0]   b           // binary bits to the ramp array
);
    typedef enum logic [2:0] {S_IDLE, S_CLK0, S_CLK1, S_CLK2, S_RAMP} phase_t;

    phase_t      phase;
    logic [9:0]  dac;      // the code on the ramp DAC
    logic [10:0] n;        // index of the current code in the window (0 = the jump)
    logic        ts_a, ts_b, clk0;
    logic [10:0] wlen;

    assign wlen = (window == 10'd0) ? 11'd1023 : {1'b0, window};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= S_IDLE;
            dac      <= 10'd512;
            n        <= 11'd0;
            ts_a     <= 1'b0;
            clk0     <= 1'b0;
        end else begin
            case (phase)
                S_IDLE: begin   // the first rising edge after reset starts clock 0
                    phase <= S_CLK0;
                    ts_a  <= 1'b1;
                    clk0  <= 1'b1;
                end
                S_CLK0: begin
                    phase <= S_CLK1;
                    clk0  <= 1'b0;
                end
                S_CLK1: begin
                    phase <= S_CLK2;
                    ts_a  <= 1'b0;
                end
                S_CLK2: begin
                    phase <= S_RAMP;
                    dac   <= preset;
                    n     <= 11'd0;
                end
                default: begin
                    if (n == wlen - 11'd1) begin
                        phase <= S_CLK0;
                        dac   <= 10'd512;
                        ts_a  <= 1'b1;
                        clk0  <= 1'b1;
                    end else begin
                        dac <= dac + 10'd1;
                        n   <= n + 11'd1;
                    end
                end
            endcase
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) ts_b <= 1'b0;
        else        ts_b <= ts_a;
    end

    // The decision strobed while a code is on the DAC is read at the rising edge that ends it, so
    // the code latches see the DAC's code and the window index of the clock now ending.
    assign count    = dac;
    assign count_en = (phase == S_RAMP) && (n >= 11'd3);
    assign last     = (phase == S_RAMP) && (n == wlen - 11'd1);
    assign ts       = ts_a | ts_b;
    assign hold_rst = clk0;
    assign start    = clk0;

    always_comb begin
        for (int i = 0; i < 127; i++) t[i] = (dac[9:3] > 7'(i));
        b = dac[2:0];
    end
endmodule
