// Test input of tests/test_flowbench.py: a small gate netlist in the form the flow writes
// (1_2_yosys.v: sky130_fd_sc_hd cells, the ports of athalf_ctrl), written by hand for the
// reset test on a netlist. Not the product's logic: bias_en comes from a flop that rst_n
// clears, lock from a flop with no reset that holds its own value (unknown throughout), and
// every other output from the tie cell.
module athalf_ctrl (clk, rst_n, fb50, fb200, pok, reg_we, reg_addr, reg_wdata, reg_rdata, bias_en,
                    hold, band, trim, dcc_en, lock, cal_fail);
  input clk;
  input rst_n;
  input fb50;
  input fb200;
  input pok;
  input reg_we;
  input [1:0] reg_addr;
  input [7:0] reg_wdata;
  output [7:0] reg_rdata;
  output bias_en;
  output hold;
  output [3:0] band;
  output [2:0] trim;
  output dcc_en;
  output lock;
  output cal_fail;
  wire one;
  wire zero;
  sky130_fd_sc_hd__conb_1 tie (.HI(one), .LO(zero));
  sky130_fd_sc_hd__dfrtp_1 bias_q (.CLK(clk), .D(one), .RESET_B(rst_n), .Q(bias_en));
  sky130_fd_sc_hd__dfxtp_1 lock_q (.CLK(clk), .D(lock), .Q(lock));
  assign hold = one;
  assign band = {one, zero, zero, zero};
  assign trim = {one, zero, zero};
  assign dcc_en = zero;
  assign cal_fail = zero;
  assign reg_rdata = {zero, zero, zero, zero, zero, zero, zero, zero};
endmodule
