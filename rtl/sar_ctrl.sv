// sar_ctrl: conversion control of breve-telemetry, a 10-bit SAR ADC: 12-cycle one-hot ring and code register
// Cycles as in doc/datasheet.md (Timing); DOUT <= {D[9:1], CMP} on the edge after cycle 11 (R5).
// PD and RST_N: asynchronous, released through two-flop synchronisers (R8); PD holds cycle 0.
`timescale 1ps / 1fs
module sar_ctrl #(
    parameter int BOOST_CYCLES = 40
) (
    input  logic       clk,
    input  logic       rst_n,    // logic reset, active low, asynchronous
    input  logic       pd,       // power-down, active high, asynchronous
    input  logic       cmp,      // comparator: 1 = VIN above the DAC trial
    output logic       trk,      // 1 = track (bottom plates follow VIN, top plate at VCM)
    output logic       cmp_en,   // comparator enable, changes only while CLK is high
    output logic       boost,    // VCM buffer boost tail after power-down release
    output logic [9:0] d,        // DAC code: BP_i = VREF when d[i] = 1
    output logic [9:0] dout,     // converted word
    output logic       eoc       // end of conversion, high in cycle 0 after a finished conversion
);
    // Reset synchronisers: asynchronous assertion, release after two rising edges.
    logic [1:0] rst_sync;   // from RST_N alone: clears DOUT and EOC
    logic [1:0] run_sync;   // from RST_N and PD: holds the conversion in cycle 0
    wire        run_arst_n = rst_n & ~pd;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    always_ff @(posedge clk or negedge run_arst_n)
        if (!run_arst_n) run_sync <= 2'b00;
        else             run_sync <= {run_sync[0], 1'b1};

    wire rst_s_n = rst_sync[1];
    wire run_s_n = run_sync[1];

    // One-hot ring counter over the 12 cycles: reloads cycle 0 whenever it is not one-hot.
    logic [11:0] ring;
    wire         one_hot   = (ring != 12'd0) && ((ring & (ring - 12'd1)) == 12'd0);
    wire  [11:0] ring_next = one_hot ? {ring[10:0], ring[11]} : 12'd1;

    always_ff @(posedge clk or negedge run_s_n)
        if (!run_s_n) ring <= 12'd1;
        else          ring <= ring_next;

    // Code register: set the trial bit, keep or clear the bit before it.
    always_ff @(posedge clk or negedge run_s_n)
        if (!run_s_n) begin
            d      <= 10'd0;
            trk    <= 1'b1;
            cmp_en <= 1'b0;
        end else begin
            trk    <= ring_next[0] | ring_next[1];
            cmp_en <= ~(ring_next[0] | ring_next[1]);
            if (ring[1]) d <= 10'b10_0000_0000;          // into cycle 2: MSB trial
            else begin
                for (int c = 2; c <= 10; c++)            // into cycle c+1: decide bit 11-c, try bit 10-c
                    if (ring[c]) begin
                        d[11 - c] <= cmp;
                        d[10 - c] <= 1'b1;
                    end
                if (ring[11]) d[0] <= cmp;               // into cycle 0: decide bit 0
            end
        end

    // VCM ready at the sampling edge (into cycle 2): BOOST low, its BOOST_CYCLES run (R7); after every release,
    // RST_N's too, as a reset at power-up (VCM at VSS) looks like any other (R11). Held conversions still run.
    logic samp_ready;
    always_ff @(posedge clk or negedge run_s_n)
        if (!run_s_n)     samp_ready <= 1'b0;
        else if (ring[1]) samp_ready <= ~boost;

    // Output word and EOC: only at the end of a conversion that ran to cycle 11 unheld, the ring one-hot (C9).
    wire at_end = run_s_n & samp_ready & (ring == 12'b1000_0000_0000);

    always_ff @(posedge clk or negedge rst_s_n)
        if (!rst_s_n) begin
            dout <= 10'd0;
            eoc  <= 1'b0;
        end else begin
            eoc <= at_end;
            if (at_end) dout <= {d[9:1], cmp};
        end

    // Boost counter: counts cycles after release; BOOST is high until it reaches BOOST_CYCLES.
    // BOOST is registered from the count's next value (the same cycles as boost_cnt != BOOST_CYCLES), so it
    // leaves the logic straight from a flip-flop within the interface's clock-to-output.
    logic [5:0] boost_cnt;
    wire  [5:0] boost_cnt_next = (boost_cnt != 6'(BOOST_CYCLES)) ? boost_cnt + 6'd1 : boost_cnt;
    always_ff @(posedge clk or negedge run_s_n)
        if (!run_s_n) begin
            boost_cnt <= 6'd0;
            boost     <= (6'd0 != 6'(BOOST_CYCLES));
        end else begin
            boost_cnt <= boost_cnt_next;
            boost     <= (boost_cnt_next != 6'(BOOST_CYCLES));
        end
endmodule
