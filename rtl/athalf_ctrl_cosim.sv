// athalf_ctrl_cosim: athalf_ctrl with one input vector and one output vector, for ngspice's
// d_cosim through Verilator (`ngspice vlnggen` reorders a module's ports, so the wrapper
// gives it one of each).
//
//   in_vec  = {rst_n, clk, fb50, fb200, pok, reg_we, reg_addr[1:0], reg_wdata[7:0]}  16 bits
//             in_vec[15] = rst_n, in_vec[12] = fb200, in_vec[11] = pok, in_vec[0] = reg_wdata[0]
//   out_vec = {bias_en, hold, band[3:0], trim[2:0], dcc_en, lock, cal_fail, reg_rdata[7:0]}
//             20 bits: out_vec[19] = bias_en, out_vec[0] = reg_rdata[0]
//
// In a deck the d_cosim instance lists each vector's bits from the highest down, that is in
// the order of the concatenations above:
//   actrl [rst_n clk fb50 fb200 pok we a1 a0 d7 d6 d5 d4 d3 d2 d1 d0]
// +       [bias_en hold b3 b2 b1 b0 t2 t1 t0 dcc_en lock cal_fail r7 r6 r5 r4 r3 r2 r1 r0]
// +       null ctrlmodel
// Built by `make rtl` into build/rtl/athalf_ctrl_cosim.so.
`timescale 1ns / 1ps

module athalf_ctrl_cosim (
    input  logic [15:0] in_vec,
    output logic [19:0] out_vec
);
    athalf_ctrl u_ctrl (
        .rst_n     (in_vec[15]),
        .clk       (in_vec[14]),
        .fb50      (in_vec[13]),
        .fb200     (in_vec[12]),
        .pok       (in_vec[11]),
        .reg_we    (in_vec[10]),
        .reg_addr  (in_vec[9:8]),
        .reg_wdata (in_vec[7:0]),
        .reg_rdata (out_vec[7:0]),
        .bias_en   (out_vec[19]),
        .hold      (out_vec[18]),
        .band      (out_vec[17:14]),
        .trim      (out_vec[13:11]),
        .dcc_en    (out_vec[10]),
        .lock      (out_vec[9]),
        .cal_fail  (out_vec[8])
    );
endmodule
