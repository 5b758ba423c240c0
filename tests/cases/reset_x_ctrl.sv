// Test input of tests/test_resetbench.py, not a design: a module with athalf_ctrl's ports
// whose outputs are known after reset except three planted unknowns:
//   lock          a flop that reset never reaches (x in every phase)
//   reg_rdata[3]  undriven (z in every phase)
//   dcc_en        a flop clocked by fb50 alone (x while fb50 is idle, 0 once it toggles)
// So the reset bench must count 3 unknown bits with fb50 idle and 2 in each of the two
// phases where it toggles (toggle and nopok).
`timescale 1ns / 1ps

module athalf_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb50,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic       fb200,
    input  logic       pok,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic       reg_we,
    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic       bias_en,
    output logic       hold,
    output logic [3:0] band,
    output logic [2:0] trim,
    output logic       dcc_en,
    output logic       lock,
    output logic       cal_fail
);
    logic q, never, fbq;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) q <= 1'b0;
        else        q <= 1'b1;
    always_ff @(posedge clk) never <= never;
    always_ff @(posedge fb50) fbq <= 1'b0;
    assign bias_en  = q;
    assign hold     = 1'b1;
    assign band     = {reg_we, reg_addr, 1'b0};
    assign trim     = 3'b100;
    assign dcc_en   = fbq;
    assign lock     = never;
    assign cal_fail = 1'b0;
    assign reg_rdata = {reg_wdata[7:4], 1'bz, 3'b000};
endmodule
