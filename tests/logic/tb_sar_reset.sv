// tb_sar_reset: reset test of the SAR logic in Icarus (R8; limits row logic_reset)
// sar_cosim's 24 outputs, the bits ngspice sees, checked for X or Z just after every clock edge from the first
// rising edge with RST_N low, through the release and HELD + CONVERSIONS conversions after it.
// Prints unknown_outputs = N, the output bits found X or Z at any of those edges.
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
