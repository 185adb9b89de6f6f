// tb_logic: self-checking bench of the SAR logic around the model
// rtl/sar_ctrl.sv in breve_model with ideal parameters (tests/cases/model_ideal.params): every word must equal
// clamp(floor(vs / LSB), 0, 1023). Inputs: the six levels, then seeded levels over -4 LSB .. VREF + 4 LSB.
// Also checked: no EOC while PD or RST_N is asserted, the first EOC HOLD_EDGES after a release, then every 12 cycles.
// Prints conversions = N (the words checked) and failures = N.
`timescale 1ps / 1fs
module tb_logic;
    localparam real T          = 1.0e12 / 96.0e6;   // ps
    localparam real VREF       = 1.2;
    localparam real LSB        = VREF / 1024.0;
    localparam int  WORDS      = 1100;
    localparam int  HOLD_EDGES = 62;                // release to the first flagged word (sar_ctrl.sv)

    /* verilator lint_off SYNCASYNCNET */
    logic       clk, rst_n = 1'b0, pd = 1'b0;   // the bench reads RST_N at its clock edges too
    /* verilator lint_on SYNCASYNCNET */
    logic [9:0] dout;
    logic       eoc;
    real        vin, vs;

    breve_model u_adc (.vin(vin), .vin_slope(0.0), .vin_curv(0.0), .clk(clk), .rst_n(rst_n), .pd(pd),
                       .dout(dout), .eoc(eoc), .vs(vs));

    int failures = 0;
    int words, edges, edge_eoc, edge_release, events, events_seen;
    int levels [6] = '{6, 1019, 513, 423, 682, 194};
    int unsigned rnd = 32'd20261225;

    function automatic real next_level(int n);
        real u;
        int  c;
        if (n < 6) return (levels[n] + 0.5) * LSB;
        rnd = rnd * 32'd1664525 + 32'd1013904223;
        u = real'(rnd >> 8) / 16777216.0;
        if (n % 8 == 0) begin
            c = int'($floor(u * 1023.0)) + 1;
            return (c + ((n % 16 == 0) ? 0.02 : -0.02)) * LSB;
        end
        return -4.0 * LSB + u * (VREF + 8.0 * LSB);
    endfunction

    function automatic int quantise(real v);
        int q = int'($floor(v / LSB));
        return q < 0 ? 0 : (q > 1023 ? 1023 : q);
    endfunction

    task automatic fail(string what);
        failures++;
        if (failures <= 20) $display("FAIL at word %0d, %0t ps: %s", words, $time, what);
    endtask

    // clock: first rising edge at T/2; reset released at T
    initial clk = 1'b0;
    always #(T / 2.0) clk = ~clk;
    initial begin
        words = 0;
        events_seen = 0;
        vin = next_level(0);
    end

    // rising edges, counted
    initial edges = 0;
    always @(posedge clk) edges <= edges + 1;

    // words: read at the falling edge of the EOC cycle
    always @(negedge clk) if (eoc) begin
        int want;
        want = quantise(vs);
        if (pd || !rst_n) fail("EOC while PD or RST_N is asserted");
        else if (events != events_seen) begin
            if (edges - edge_release != HOLD_EDGES)
                fail($sformatf("first word %0d edges after release, %0d expected", edges - edge_release, HOLD_EDGES));
        end else if (edges - edge_eoc != 12) fail($sformatf("EOC %0d cycles after the last, 12 expected", edges - edge_eoc));
        if (dout != 10'(want)) fail($sformatf("code %0d, the quantiser gives %0d (vs = %.6f V)", dout, want, vs));
        events_seen <= events;
        edge_eoc    <= edges;
        words       <= words + 1;
        vin       <= next_level(words + 1);
        if (words + 1 == WORDS) begin
            if (events != 4) fail($sformatf("%0d of the 4 releases ran", events));
            $display("conversions = %0d", words + 1);
            $display("failures = %0d", failures);
            $finish;
        end
    end

    // the release after power-up; PD mid-trial (word 300), RST_N (600), PD while tracking (900); releases between edges
    initial begin
        events = 1;
        #(T) rst_n = 1'b1;
        edge_release = edges;
        wait (words == 300); @(negedge eoc); repeat (4) @(posedge clk); #(T / 4.0);
        events++; pd = 1'b1; repeat (3) @(posedge clk); #(T / 4.0); pd = 1'b0; edge_release = edges;
        wait (words == 600); @(negedge eoc); repeat (6) @(posedge clk); #(T / 4.0);
        events++; rst_n = 1'b0; repeat (2) @(posedge clk); #(T / 8.0);
        if (dout !== 10'd0 || eoc !== 1'b0) fail("DOUT or EOC not cleared by RST_N");
        #(T / 8.0); rst_n = 1'b1; edge_release = edges;
        wait (words == 900); @(negedge eoc); #(T / 4.0);
        events++; pd = 1'b1; repeat (20) @(posedge clk); #(T / 4.0); pd = 1'b0; edge_release = edges;
    end

    // every word in time: WORDS conversions, three holds
    initial begin
        #1;
        repeat (12 * WORDS + 4 * 100) @(posedge clk);
        $display("conversions = %0d", words);
        $display("failures = %0d", failures + 1);
        $display("FAIL: %0d of %0d words in time", words, WORDS);
        $finish;
    end
endmodule
