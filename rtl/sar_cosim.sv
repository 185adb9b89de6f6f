// sar_cosim: sar_ctrl wrapped for ngspice's d_cosim (Icarus, simulation="ivlng"), one vector in and one out
// ngspice lists a vector's nodes MSB first: spice/breve_core.spice reads them in the order of the concatenations.
// The clock-to-output delay (R9) is d_cosim's own, on its .model in spice/breve_core.spice.
`timescale 1ps / 1fs
module sar_cosim (
    input  logic [3:0]  in,   // {clk, rst_n, pd, cmp}
    output logic [23:0] out   // {trk, cmp_en, boost, d[9:0], dout[9:0], eoc}
);
    logic       trk, cmp_en, boost, eoc;
    logic [9:0] d, dout;

    sar_ctrl u_ctrl (
        .clk(in[3]), .rst_n(in[2]), .pd(in[1]), .cmp(in[0]),
        .trk(trk), .cmp_en(cmp_en), .boost(boost), .d(d), .dout(dout), .eoc(eoc)
    );

    assign out = {trk, cmp_en, boost, d, dout, eoc};
endmodule
