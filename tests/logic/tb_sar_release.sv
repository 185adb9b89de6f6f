// tb_sar_release: power-down and reset release of the SAR logic at every clock phase (R8), with the code check (R5)
// sar_ctrl against an ideal comparator (CMP random outside the decision cycles); the code changes while TRK is high.
// Checks each cycle and on events: the ring one-hot and in step; TRK, CMP_EN and D by cycle; EOC only after an
// unheld conversion that sampled with BOOST low (R11), the first FIRST_EOC edges after a release; DOUT only with
// EOC, every word exact; BOOST high for BOOST_CYCLES edges. Prints failures = N, checks = M, conversions = K.
`timescale 1ps / 1fs
module tb_sar_release;
    localparam real T            = 1.0e6 / 96.0;  // clock period, ps (96 MHz)
    localparam real T_SAMPLE     = 0.55 * T;      // sample point after the rising edge (off the T/16 grid)
    localparam int  PHASES       = 16;            // release offsets k*T/16
    localparam int  BOOST_CYCLES = 40;            // R7
    localparam int  CONV_AFTER   = 5;             // flagged conversions after a release
    localparam int  HELD         = (BOOST_CYCLES - 2 + 11) / 12;  // conversions sampling with BOOST high: 4
    localparam int  FIRST_EOC    = 2 + 12 * (HELD + 1);          // rising edges from release to the first EOC
    localparam int  MAX_PRINT    = 40;            // failure lines printed

    localparam int  NCODES = 20;
    logic [9:0] CODES [NCODES] = '{  // odd and even, ends of the range and the MSB transition
        10'd0, 10'd1, 10'd511, 10'd512, 10'd1022, 10'd1023, 10'd2, 10'd510, 10'd513, 10'd341,
        10'd682, 10'd85, 10'd938, 10'd255, 10'd256, 10'd767, 10'd768, 10'd1021, 10'd3, 10'd100
    };

    logic       clk = 1'b0;
    logic       rst_n, pd, cmp;
    logic       trk, cmp_en, boost, eoc;
    logic [9:0] d, dout;

    sar_ctrl #(.BOOST_CYCLES(BOOST_CYCLES)) u_ctrl (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cmp(cmp),
        .trk(trk), .cmp_en(cmp_en), .boost(boost), .d(d), .dout(dout), .eoc(eoc)
    );

    always #(T / 2) clk = ~clk;

    // ---------------------------------------------------------------- bookkeeping
    int failures = 0, checks = 0, conversions = 0;
    string scenario = "reset";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= MAX_PRINT)
                $display("FAIL t=%0.3f ns [%s] %s", $realtime / 1000.0, scenario, what);
        end
    endtask

    // ---------------------------------------------------------------- input level and comparator
    int         code_idx = 0;
    logic [9:0] code     = CODES[0];
    int         seed     = 32'h5eed_0001;

    always @(posedge trk) begin
        #(T / 8);
        code_idx = (code_idx + 1) % NCODES;
        code     = CODES[code_idx];
    end

    always @(negedge clk)
        if (cmp_en === 1'b1) cmp <= ({1'b0, code, 1'b1} > {1'b0, d, 1'b0});   // 2*CODE+1 > 2*D
        else                 cmp <= 1'($random(seed));

    // ---------------------------------------------------------------- events
    wire     hold_lvl = pd | ~rst_n;        // the run is held (PD or RST_N asserted)
    bit      acc_hold, acc_rst;             // asserted at any time since the last edge or sample
    bit      hold_pre, rst_pre;             // ... between the previous sample and this cycle's rising edge
    bit      held       = 1'b1;             // PD or RST_N asserted now
    real     t_pos      = 0.0;              // time of the last rising edge
    real     t_rel      = -1.0;             // time of the last release
    bit      rel_at_edge;                   // the last release coincided with a rising edge
    int      edges_since_rel = 1000;        // rising edges strictly after the last release
    bit      rel_pending;                   // no EOC since the last release
    bit      upset_active, upset_flag, upset_pre, upset_pending;
    int      edges_since_upset = 1000;
    real     t_dout  = -1.0;                // time of the last DOUT change
    int      n_dout  = 0;                   // DOUT changes since the last sample

    always @(pd or rst_n) begin
        if (pd || !rst_n) begin          // the inputs, not hold_lvl: the wire may not have updated yet
            acc_hold = 1'b1;
            held     = 1'b1;
        end
        if (!rst_n) acc_rst = 1'b1;
    end

    always @(negedge hold_lvl) begin
        held            = 1'b0;
        t_rel           = $realtime;
        edges_since_rel = 0;
        rel_pending     = 1'b1;
    end

    always @(posedge clk) begin
        t_pos    = $realtime;
        hold_pre = acc_hold;  acc_hold = pd | ~rst_n;
        rst_pre  = acc_rst;   acc_rst  = ~rst_n;
        upset_pre = upset_flag; upset_flag = 1'b0;
        if ($realtime > t_rel) edges_since_rel++;
        edges_since_upset++;
    end

    always @(dout) begin
        t_dout = $realtime;
        n_dout++;
    end

    // The ring must be one-hot at every change, outside a deliberate upset.
    always @(u_ctrl.ring)
        if (!upset_active) check($onehot(u_ctrl.ring), $sformatf("ring not one-hot: %b", u_ctrl.ring));

    // EOC rises: never while PD or RST_N is asserted; the first after a release or an upset comes after
    // the synchroniser and one full conversion.
    always @(posedge eoc) begin
        check(!held, "EOC rose while PD or RST_N was asserted");
        if (!held && rel_pending) begin
            string alt;
            alt = rel_at_edge ? $sformatf(", or %0d", FIRST_EOC - 1) : "";
            check(edges_since_rel == FIRST_EOC || (rel_at_edge && edges_since_rel == FIRST_EOC - 1),
                  $sformatf("first EOC after release at rising edge %0d after it (%0d expected%s)",
                            edges_since_rel, FIRST_EOC, alt));
            rel_pending = 1'b0;
        end
        if (upset_pending) begin
            check(edges_since_upset == 13,
                  $sformatf("first EOC after a ring upset at edge %0d (13 expected)", edges_since_upset));
            upset_pending = 1'b0;
        end
    end

    // ---------------------------------------------------------------- per-cycle sample
    int         prev_cyc   = -1;
    logic       prev_eoc   = 1'b0;
    logic       prev_boost = 1'b1;
    logic [9:0] code_conv;                 // code of the conversion under way (latched in cycle 2)
    bit         conv_valid = 1'b0;         // cycle 2 seen since the last hold or upset
    bit         conv_ready = 1'b0;         // ... and its sampling edge came with BOOST low (R11)
    bit         wait_e1    = 1'b1;         // release seen, ring not yet in cycle 1
    int         since_e0   = -1;           // rising edges since the synchroniser's release edge

    function automatic int ring_cycle(input logic [11:0] r);
        if (!$onehot(r)) return -1;
        for (int c = 0; c < 12; c++) if (r[c]) return c;
        return -1;
    endfunction

    function automatic logic [9:0] trial(input logic [9:0] c_in, input int cyc);
        // in cycle cyc (2..11): bits above 11-cyc decided (equal to the code), bit 11-cyc on trial
        logic [9:0] m = 10'h3ff << (12 - cyc);
        return (c_in & m) | (10'd1 << (11 - cyc));
    endfunction

    always @(posedge clk) begin
        #(T_SAMPLE);
        sample();
    end

    task automatic sample();
        bit   hold_post, rst_post, rst_win;
        int   cyc;
        logic exp_eoc;
        string where;
        hold_post = acc_hold;  acc_hold = pd | ~rst_n;
        rst_post  = acc_rst;   acc_rst  = ~rst_n;
        rst_win   = rst_pre | rst_post;
        cyc       = ring_cycle(u_ctrl.ring);

        check(cyc >= 0, $sformatf("ring not one-hot at the sample: %b", u_ctrl.ring));

        // ring sequence and EOC
        if (hold_pre || upset_pre) begin
            check(cyc == 0, $sformatf("ring in cycle %0d after a hold or upset edge (0 expected)", cyc));
            exp_eoc = 1'b0;
        end else if (hold_post) begin
            check(cyc == 0, $sformatf("ring in cycle %0d after PD or RST_N asserted (0 expected)", cyc));
            exp_eoc = (prev_cyc == 11) && !rst_post && conv_ready;  // ended on the edge before the hold
        end else begin
            if (prev_cyc == 0 && cyc == 0)
                check(edges_since_rel <= 2, "ring stayed in cycle 0 after the synchroniser released");
            else
                check(prev_cyc >= 0 && cyc == (prev_cyc + 1) % 12,
                      $sformatf("ring went from cycle %0d to %0d", prev_cyc, cyc));
            exp_eoc = (prev_cyc == 11) && (cyc == 0) && conv_ready;
        end
        where = "";
        if (hold_pre || upset_pre) where = ", on a hold or upset edge";
        check(eoc === exp_eoc, $sformatf("EOC = %b in cycle %0d after cycle %0d (%b expected)%s",
                                         eoc, cyc, prev_cyc, exp_eoc,
                                         where));

        // TRK, CMP_EN and the trial code
        if (cyc >= 0) begin
            check(trk === (cyc <= 1), $sformatf("TRK = %b in cycle %0d", trk, cyc));
            check(cmp_en === (cyc >= 2), $sformatf("CMP_EN = %b in cycle %0d", cmp_en, cyc));
        end
        // DOUT: changes only on the edge where EOC rises, or when RST_N clears it; every word is exact
        if (n_dout > 0 && !rst_win)
            check(n_dout == 1 && t_dout == t_pos && eoc === 1'b1 && prev_eoc === 1'b0,
                  $sformatf("DOUT changed %0d time(s) at %0.3f ns without EOC rising", n_dout,
                            t_dout / 1000.0));
        if (rst_win) check(dout === 10'd0, $sformatf("DOUT = %0d with RST_N asserted", dout));
        if (eoc === 1'b1 && prev_eoc !== 1'b1) begin
            check(conv_valid && prev_cyc == 11, "EOC rose without a conversion that reached cycle 11");
            check(conv_ready, "EOC rose for a conversion that sampled while BOOST was high");
            check(dout === code_conv, $sformatf("DOUT = %0d, code %0d", dout, code_conv));
            conversions++;
        end

        // the conversion under way: its code is latched in cycle 2; a hold, an upset or its end closes it
        if (hold_pre || hold_post || upset_pre || cyc == 0) conv_valid = 1'b0;
        if (cyc == 2 && !(hold_pre || hold_post || upset_pre) && prev_cyc == 1) begin
            code_conv  = code;
            conv_valid = 1'b1;
            // the sampling edge is the edge since_e0 + 1 after the release edge (since_e0 counts to cycle 1)
            conv_ready = since_e0 > 0 && since_e0 + 1 >= BOOST_CYCLES;
        end
        if (cyc >= 2 && conv_valid)
            check(d === trial(code_conv, cyc),
                  $sformatf("D = %b in cycle %0d, code %0d (%b expected)", d, cyc, code_conv,
                            trial(code_conv, cyc)));
        n_dout = 0;

        // BOOST: high from the synchroniser's release edge E0 for exactly BOOST_CYCLES edges
        if (hold_pre || hold_post) begin
            wait_e1  = 1'b1;
            since_e0 = -1;
        end else if (wait_e1 && cyc == 1) begin
            wait_e1  = 1'b0;
            since_e0 = 1;
            check(prev_boost === 1'b1, "BOOST low in the cycle of the release edge");
        end else if (since_e0 > 0) since_e0++;
        if (since_e0 > 0)
            check(boost === (since_e0 < BOOST_CYCLES),
                  $sformatf("BOOST = %b %0d cycles after the release edge (high for %0d expected)", boost,
                            since_e0, BOOST_CYCLES));

        prev_cyc   = cyc;
        prev_eoc   = eoc;
        prev_boost = boost;
    endtask

    // ---------------------------------------------------------------- stimulus
    // Returns 1 ps after the rising edge that enters cycle c; gives up after 40 edges.
    task automatic goto_cycle(input int c);
        int n = 0;
        do begin
            @(posedge clk);
            #1;
            n++;
        end while (u_ctrl.ring !== (12'd1 << c) && n < 40);
        check(n < 40, $sformatf("cycle %0d not reached in 40 edges", c));
    endtask

    // Waits for n EOC rises; gives up after n*12 + FIRST_EOC + 26 edges (a release's hold included).
    task automatic wait_conversions(input int n);
        int got = 0, edges = 0;
        while (got < n && edges < n * 12 + FIRST_EOC + 26) begin
            @(posedge clk);
            #1;
            edges++;
            if (eoc === 1'b1 && prev_eoc !== 1'b1) got++;
        end
        check(got == n, $sformatf("%0d of %0d conversions completed", got, n));
    endtask

    // Releases PD (which = 0) or RST_N (which = 1) at k/16 of a period after a rising edge.
    task automatic release_at(input int which, input int k);
        @(posedge clk);
        rel_at_edge = (k == 0);
        #(k * T / PHASES);
        if (which == 0) pd = 1'b0;
        else            rst_n = 1'b1;
    endtask

    // Overwrites the ring between the sample and the next edge, as a recovery violation would leave it.
    logic [11:0] upset_value;
    task automatic upset(input logic [11:0] value);
        #(0.75 * T - T_SAMPLE - 1);
        upset_value       = value;
        upset_active      = 1'b1;
        upset_flag        = 1'b1;
        edges_since_upset = 0;
        upset_pending     = 1'b1;
        force u_ctrl.ring = upset_value;
        #1;
        release u_ctrl.ring;
        @(posedge clk);
        #1;
        upset_active = 1'b0;
    endtask

    logic [11:0] UPSETS [6] = '{12'h000, 12'h801, 12'h840, 12'h024, 12'hfff, 12'hc00};
    real ENTRY [5] = '{0.5, 4.5, 8.5, 12.5, 15.5};  // PD entry points, 1/16 of T

    initial begin
        rst_n = 1'b0;
        pd    = 1'b0;
        cmp   = 1'b0;
        repeat (3) @(posedge clk);
        release_at(1, 5);
        wait_conversions(CONV_AFTER);

        // PD asserted somewhere in a conversion, released at k*T/16 after a rising edge
        scenario = "pd_release";
        for (int k = 0; k < PHASES; k++) begin
            goto_cycle((k * 5) % 12);
            #((((k * 7) % 16) + 0.5) * T / PHASES - 1);
            pd = 1'b1;
            repeat (2 + k % 3) @(posedge clk);
            release_at(0, k);
            wait_conversions(CONV_AFTER);
        end

        // the same with RST_N
        scenario = "rst_release";
        for (int k = 0; k < PHASES; k++) begin
            goto_cycle((k * 7) % 12);
            #((((k * 3) % 16) + 0.5) * T / PHASES - 1);
            rst_n = 1'b0;
            repeat (2 + k % 3) @(posedge clk);
            release_at(1, k);
            wait_conversions(CONV_AFTER);
        end

        // PD asserted in each of the 12 cycles at 5 points of the cycle
        scenario = "pd_entry";
        for (int c = 0; c < 12; c++)
            for (int j = 0; j < 5; j++) begin
                goto_cycle(c);
                #(ENTRY[j] * T / PHASES - 1);
                pd = 1'b1;
                repeat (2) @(posedge clk);
                release_at(0, (c * 5 + j * 3) % PHASES);
                wait_conversions(2);
            end

        // PD again inside the hold after a release (R11): the hold restarts from the last release
        scenario = "pd_in_hold";
        for (int k = 0; k < PHASES; k++) begin
            pd = 1'b1;
            repeat (2) @(posedge clk);
            release_at(0, (k * 3) % PHASES);
            repeat (3 + k * 3) @(posedge clk);        // 3..48 edges into the hold
            #((k % 4 + 0.5) * T / 4);
            pd = 1'b1;
            repeat (2 + k % 2) @(posedge clk);
            release_at(0, k);
            wait_conversions(2);
        end

        // the ring overwritten with a value that is not one-hot: it must reload cycle 0
        scenario = "ring_upset";
        for (int u = 0; u < 6; u++)
            for (int c = 0; c < 12; c += 5) begin    // cycles 0, 5, 10
                goto_cycle(c + (u % 2));
                #(T_SAMPLE + 1);                     // after this cycle's sample
                upset(UPSETS[u]);
                wait_conversions(2);
            end

        scenario = "end";
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("conversions = %0d", conversions);
        $finish(0);
    end

    initial begin
        #(20000 * T);
        $display("FAIL watchdog: the stimulus did not finish");
        $display("failures = %0d", failures + 1);
        $display("checks = %0d", checks + 1);
        $display("conversions = %0d", conversions);
        $finish(0);
    end
endmodule
