// tb_sar_reset: reset test of the SAR logic in Icarus (design review R8; limits row logic_reset).
//
// The logic is run through sar_cosim, the wrapper ngspice's d_cosim loads, so the 24 bits checked are the
// bits ngspice sees: {trk, cmp_en, boost, d[9:0], dout[9:0], eoc}, every output of sar_ctrl.
// CLK runs at 96 MHz from time 0; RST_N is low from time 0 with PD and CMP driven (PD low, CMP from an
// ideal comparator on a fixed input code). Every output bit is checked for X or Z just after every clock
// edge, rising and falling: while RST_N is held low (from the first rising edge on, the first edge at
// which a flip-flop without an event at time 0 is sure to be reset), through the release and its two-flop
// synchroniser, and over HELD + CONVERSIONS conversions after it: the first HELD sample while BOOST is
// high and are not flagged (design review R11), the next CONVERSIONS raise EOC and update DOUT.
// Prints one line: unknown_outputs = N, N = the number of distinct output bits found X or Z at any of
// those edges (0 when the reset leaves every output known).
`timescale 1ps / 1fs
module tb_sar_reset;
    localparam real T           = 1.0e6 / 96.0;  // clock period, ps (96 MHz)
    localparam int  RESET_EDGES = 5;             // rising edges with RST_N low
    localparam int  CONVERSIONS = 4;             // flagged conversions checked after the synchroniser releases
    localparam int  HELD        = 4;             // conversions that sample while BOOST is high (40 cycles)
    localparam int  CODE        = 681;           // input level for the comparator, LSB (10_1010_1001)

    logic        clk = 1'b0;
    logic        rst_n, pd, cmp;
    logic [23:0] out;                             // {trk, cmp_en, boost, d[9:0], dout[9:0], eoc}
    logic [23:0] unknown = '0;                    // bits seen X or Z at a checked edge
    bit          checking = 1'b0;

    wire        cmp_en = out[22];
    wire  [9:0] d      = out[20:11];

    sar_cosim u_cosim (.in({clk, rst_n, pd, cmp}), .out(out));

    always #(T / 2) clk = ~clk;

    // Ideal comparator: decides on the falling edge while CMP_EN is high and holds until the next one.
    // The input sits at the centre of CODE: VIN above the trial level when 2*CODE + 1 > 2*D.
    always @(negedge clk)
        if (cmp_en === 1'b1) cmp <= ({1'b0, 10'(CODE), 1'b1} > {1'b0, d, 1'b0});

    // Every output bit, just after each clock edge once checking has begun.
    always @(clk) if (checking) begin
        #1;
        for (int i = 0; i < 24; i++)
            if ($isunknown(out[i])) unknown[i] = 1'b1;
    end

    initial begin
        rst_n = 1'b0;
        pd    = 1'b0;
        cmp   = 1'b0;
        @(posedge clk);                               // first edge: every register is now reset
        checking = 1'b1;
        repeat (RESET_EDGES - 1) @(posedge clk);
        #(0.37 * T) rst_n = 1'b1;                     // release between edges
        repeat (2) @(posedge clk);                    // the two-flop synchroniser releases here
        repeat (12 * (HELD + CONVERSIONS) + 2) @(posedge clk);
        @(negedge clk);
        #2;
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end
endmodule
