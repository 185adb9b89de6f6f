// tb_model: breve_model converting a sine, a ramp or a staircase, at 96 MHz (8 MS/s), timed as bench/staircase.sp
//   +stim=sine  +cycles=C +points=N [+dbfs=A]  VIN = vref/2 + A sin(2 pi C/N fs t), A = 10^(dbfs/20) vref/2
//   +stim=ramp  +points=N                       VIN from -2 LSB to vref + 2 LSB over N conversions
//   +stim=steps +steps=FILE                     VIN piecewise: `time_s vin_v [slope_v_per_s [curv_v_per_s2]]` lines,
//                                               each from its time on VIN = vin_v + slope dt + curv dt^2 / 2, dt =
//                                               t - time_s; slope and curvature 0 where omitted
//   +words=W +out=FILE                          write the first W words that EOC flags, as `n code` lines
//   [+samples=FILE]                             and each word's sample (the model's vs, V) as `n vs` lines
// +params=FILE and +seed=N go to the model; VIN is set at each falling CLK edge for the next rising edge, at that
// edge's time on the clock's own grid: (k + 1/2) T for rising edge k, whatever the time precision makes of the
// clock's delay (R20). Fails when the W words don't come.
`timescale 1ps / 1fs
module tb_model;
    localparam real T  = 1.0e12 / 96.0e6;        // ps
    localparam real FS = 96.0e6 / 12.0;          // conversions per second

    logic       clk, rst_n = 1'b0, pd = 1'b0;
    logic [9:0] dout;
    logic       eoc;
    real        vin, vin_slope, vin_curv;
    real        vs;         // the model's sample: written with +samples

    breve_model u_adc (.vin(vin), .vin_slope(vin_slope), .vin_curv(vin_curv), .clk(clk), .rst_n(rst_n), .pd(pd),
                       .dout(dout), .eoc(eoc), .vs(vs));

    string stim, out, steps_path, samples_path;
    int    cycles, points, words, fd, sfd_out, n;
    int    edges;       // rising CLK edges so far
    real   dbfs, vref;
    real   st_t [$];
    real   st_v [$];
    real   st_s [$];
    real   st_c [$];

    function automatic void stimulus(real t, output real v, output real s, output real c);   // t in s
        real a, wn;
        c = 0.0;
        case (stim)
            "sine": begin
                a  = $pow(10.0, dbfs / 20.0) * vref / 2.0;
                wn = 6.283185307179586 * cycles / points * FS;
                v  = vref / 2.0 + a * $sin(wn * t);
                s  = a * wn * $cos(wn * t);
                c  = -a * wn * wn * $sin(wn * t);
            end
            "ramp": begin
                s = (vref + 4.0 * vref / 1024.0) * FS / points;
                v = -2.0 * vref / 1024.0 + s * t;
            end
            default: begin
                int  k = 0;
                real dt;
                for (int i = 0; i < st_t.size(); i++) if (t >= st_t[i]) k = i;
                dt = t >= st_t[k] ? t - st_t[k] : 0.0;
                v = st_v[k] + st_s[k] * dt + st_c[k] * dt * dt / 2.0;
                s = dt > 0.0 ? st_s[k] + st_c[k] * dt : 0.0;
                c = dt > 0.0 ? st_c[k] : 0.0;
            end
        endcase
    endfunction

    initial begin
        if (!$value$plusargs("stim=%s", stim)) $fatal(1, "tb_model: no +stim");
        if (!$value$plusargs("out=%s", out)) $fatal(1, "tb_model: no +out");
        if (!$value$plusargs("words=%d", words)) $fatal(1, "tb_model: no +words");
        if (!$value$plusargs("vref=%f", vref)) $fatal(1, "tb_model: no +vref");
        if (stim == "sine") begin
            if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("points=%d", points))
                $fatal(1, "tb_model: a sine needs +cycles and +points");
            if (!$value$plusargs("dbfs=%f", dbfs)) dbfs = -0.5;
        end else if (stim == "ramp") begin
            if (!$value$plusargs("points=%d", points)) $fatal(1, "tb_model: a ramp needs +points");
        end else if (stim == "steps") begin
            real   t, v, sl, cv;
            int    sfd, k;
            string line;
            if (!$value$plusargs("steps=%s", steps_path)) $fatal(1, "tb_model: steps need +steps=FILE");
            sfd = $fopen(steps_path, "r");
            if (sfd == 0) $fatal(1, "tb_model: can't read %s", steps_path);
            while ($fgets(line, sfd) != 0) begin
                if (line == "\n" || line.len() == 0) continue;
                sl = 0.0;
                cv = 0.0;
                // $sscanf gives -1 where the line ends before the format does: then try one number less
                k = $sscanf(line, "%f %f %f %f", t, v, sl, cv);
                if (k == -1) begin
                    k = $sscanf(line, "%f %f %f", t, v, sl);
                    if (k == -1) begin
                        k = $sscanf(line, "%f %f", t, v);
                        if (k != 2) k = 0;
                    end else if (k != 3) k = 0;
                end else if (k != 4) k = 0;
                if (k == 0) $fatal(1, "tb_model: %s: '%s' is not `time vin [slope [curvature]]`", steps_path, line);
                if (st_t.size() > 0 && t <= st_t[st_t.size() - 1]) $fatal(1, "tb_model: %s: times do not rise", steps_path);
                st_t.push_back(t);
                st_v.push_back(v);
                st_s.push_back(sl);
                st_c.push_back(cv);
            end
            $fclose(sfd);
            if (st_t.size() == 0) $fatal(1, "tb_model: %s holds no step", steps_path);
        end else $fatal(1, "tb_model: unknown +stim=%s", stim);
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "tb_model: can't write %s", out);
        $fdisplay(fd, "# breve_model, +stim=%s: n code", stim);
        sfd_out = 0;
        if ($value$plusargs("samples=%s", samples_path)) begin
            sfd_out = $fopen(samples_path, "w");
            if (sfd_out == 0) $fatal(1, "tb_model: can't write %s", samples_path);
            $fdisplay(sfd_out, "# breve_model, +stim=%s: n vs (V), the sample of word n", stim);
        end
        n = 0;
    end

    // clock: first rising edge at T/2; reset released at T. The delay T/2 is rounded to the 1 fs precision, so the
    // simulated edges drift from (k + 1/2) T by about 6e-8 of the elapsed time: the stimulus counts edges instead.
    initial begin
        clk = 1'b0;
        edges = 0;
    end
    always #(T / 2.0) clk = ~clk;
    initial #(T) rst_n = 1'b1;
    always @(posedge clk) edges <= edges + 1;

    // VIN for the next rising edge, rising edge number `edges`
    always @(negedge clk) begin
        real v, s, c;
        stimulus((real'(edges) + 0.5) * T * 1e-12, v, s, c);
        vin <= v;
        vin_slope <= s;
        vin_curv <= c;
    end

    // words: read at the falling edge of the cycle in which EOC is high, while vs still holds their sample (the next
    // is taken as TRK falls, a cycle later)
    always @(negedge clk) if (eoc) begin
        $fdisplay(fd, "%0d %0d", n, dout);
        if (sfd_out != 0) $fdisplay(sfd_out, "%0d %.9e", n, vs);
        n <= n + 1;
        if (n + 1 == words) begin
            $fclose(fd);
            if (sfd_out != 0) $fclose(sfd_out);
            $finish;
        end
    end

    // every word comes within 12 cycles of the last, after the 62 cycles of the hold after release
    initial begin
        #1;
        repeat (64 + 12 * (words + 2)) @(posedge clk);
        $fatal(1, "tb_model: %0d of %0d words in time", n, words);
    end
endmodule
