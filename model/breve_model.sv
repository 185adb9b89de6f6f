// breve_model: real-number model of breve-telemetry's analog part around its SAR logic (rtl/sar_ctrl.sv)
// Volts at the VIN pin, at the CLK pin's rising edge. Sample (TRK falls): the pin t_samp after the edge (the top
// switch opens) less tau(vin) times its slope there: vs = vin + (t_samp - tau(vin))*slope + t_samp*(t_samp/2 -
// tau(vin))*curv + e(vin - vs_prev) + n_ktc, with e(step) = e_up*step/vref up, e_dn*|step|/vref down (R19): the
// plates track from the last sample's level. Trial (CLK falls, CMP_EN):
// x = vs - vdac(d) - (vdac(d_prev) - vdac(d))*exp(-t_dac/tau_dac) + vos_in + n_comp, CMP = (x > 0), kept when
// t_dec_1m + tau_regen*ln(1 mV/(alpha*|x|)) > t_window (the SR latch); vdac(d) = vref/1024 * sum_k d[k]*w[k].
// Parameters from +params=FILE, `name value` lines in SI units (# lines are comments; a missing, unknown or garbled
// line stops the run); +seed=N seeds the noise (xorshift64*, Box-Muller).
`timescale 1ps / 1fs
module breve_model (
    input  real        vin,        // V at the VIN pin at each rising CLK edge
    input  real        vin_slope,  // V/s at the same instant
    input  real        vin_curv,   // V/s^2 at the same instant
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    output logic [9:0] dout,
    output logic       eoc,
    output real        vs          // the sampled input of the conversion under way (for benches)
);
    // --- parameters (from +params) ---
    real vref, alpha, vos_in, e_up, e_dn, t_samp, sigma_ktc, sigma_comp;
    real t_dec_1m, tau_regen, t_window, tau_dac, t_dac;
    real w [10];
    real tau_lv [11];       // sampling lag behind VIN (bottom plates and top switch) at VIN = fr_lv * vref
    real fr_lv [11] = '{0.02, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.98};
    int  noise;

    // --- the logic ---
    logic       cmp, trk, cmp_en;
    /* verilator lint_off UNUSEDSIGNAL */
    logic       boost;      // VCM is not modelled: the logic flags no word while it boosts
    /* verilator lint_on UNUSEDSIGNAL */
    logic [9:0] d, d_prev;

    sar_ctrl u_ctrl (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cmp(cmp),
        .trk(trk), .cmp_en(cmp_en), .boost(boost), .d(d), .dout(dout), .eoc(eoc)
    );

    // --- noise: xorshift64* and Box-Muller ---
    longint unsigned rng;

    function automatic real uniform();
        rng ^= rng >> 12;
        rng ^= rng << 25;
        rng ^= rng >> 27;
        return (real'((rng * 64'd2685821657736338717) >> 11) + 1.0) / 9007199254740993.0;
    endfunction

    function automatic real gauss();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    function automatic real noisy(real sigma);
        return noise != 0 ? sigma * gauss() : 0.0;
    endfunction

    // --- the analog equations ---
    function automatic real vdac(logic [9:0] code);
        real v = 0.0;
        for (int k = 0; k < 10; k++) if (code[k]) v += w[k];
        return v * vref / 1024.0;
    endfunction

    function automatic real tau_at(real v);    // linear between the tracking run's levels, held beyond 2 and 98 %
        real f = v / vref;
        if (f <= fr_lv[0]) return tau_lv[0];
        for (int i = 1; i < 11; i++)
            if (f <= fr_lv[i]) return tau_lv[i - 1] + (f - fr_lv[i - 1]) / (fr_lv[i] - fr_lv[i - 1]) * (tau_lv[i] - tau_lv[i - 1]);
        return tau_lv[10];
    endfunction

    function automatic real e_step(real step);  // sampling error after the plates step from the last sample
        return step >= 0.0 ? e_up * step / vref : -e_dn * step / vref;
    endfunction

    // sample: TRK falls; the top plate holds vs until the next track (vs still holds the last sample here)
    always @(negedge trk) begin
        real tau;
        tau = tau_at(vin);
        vs <= vin + (t_samp - tau) * vin_slope + t_samp * (t_samp / 2.0 - tau) * vin_curv + e_step(vin - vs)
              + noisy(sigma_ktc);
    end

    // trial: the comparator evaluates while CLK is low
    always @(negedge clk) if (cmp_en) begin
        real v_to, v_from, x, t_dec;
        v_to   = vdac(d);
        v_from = (d == 10'h200) ? vs : vdac(d_prev);   // the MSB trial starts from the plates at vs
        x      = vs - v_to - (v_from - v_to) * $exp(-t_dac / tau_dac) + vos_in + noisy(sigma_comp);
        t_dec  = t_dec_1m + tau_regen * $ln(1e-3 / (alpha * ((x < 0.0 ? -x : x) + 1e-30)));
        if (t_dec <= t_window) cmp <= (x > 0.0);
        d_prev <= d;
    end

    // --- parameters from the file ---
    initial begin
        string path, name, line;
        int    fd, seed;
        bit    got [string];
        real   value;
        cmp = 1'b0;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "breve_model: no +params=FILE");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        rng = 64'h9E3779B97F4A7C15 ^ longint'(seed);
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "breve_model: can't read %s", path);
        while ($fgets(line, fd) != 0) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "breve_model: %s: '%s' is not `name value`", path, line);
            if (got.exists(name)) $fatal(1, "breve_model: %s: %s given twice", path, name);
            got[name] = 1'b1;
            case (name)
                "vref":       vref = value;
                "alpha":      alpha = value;
                "vos_in":     vos_in = value;
                "e_up":       e_up = value;
                "e_dn":       e_dn = value;
                "t_samp":     t_samp = value;
                "sigma_ktc":  sigma_ktc = value;
                "sigma_comp": sigma_comp = value;
                "t_dec_1m":   t_dec_1m = value;
                "tau_regen":  tau_regen = value;
                "t_window":   t_window = value;
                "tau_dac":    tau_dac = value;
                "t_dac":      t_dac = value;
                "noise":      noise = int'(value);
                "w0": w[0] = value;  "w1": w[1] = value;  "w2": w[2] = value;  "w3": w[3] = value;
                "w4": w[4] = value;  "w5": w[5] = value;  "w6": w[6] = value;  "w7": w[7] = value;
                "w8": w[8] = value;  "w9": w[9] = value;
                "tau_f02": tau_lv[0] = value;  "tau_f10": tau_lv[1] = value;  "tau_f20": tau_lv[2] = value;
                "tau_f30": tau_lv[3] = value;  "tau_f40": tau_lv[4] = value;  "tau_f50": tau_lv[5] = value;
                "tau_f60": tau_lv[6] = value;  "tau_f70": tau_lv[7] = value;  "tau_f80": tau_lv[8] = value;
                "tau_f90": tau_lv[9] = value;  "tau_f98": tau_lv[10] = value;
                default: $fatal(1, "breve_model: %s: unknown parameter %s", path, name);
            endcase
        end
        $fclose(fd);
        if (got.size() != 35) $fatal(1, "breve_model: %s holds %0d parameters, 35 expected", path, got.size());
    end
endmodule
