# Cosim wrapper: the stated vector widths do not hold the stated bits

**What did not work.** The shared interface for the d_cosim wrapper gives
`in_vec[12:0] = {rst_n, clk, fb50, reg_we, reg_addr[1:0], reg_wdata[7:0]}` and
`out_vec[18:0] = {bias_en, hold, band[3:0], trim[2:0], dcc_en, lock, cal_fail, reg_rdata[7:0]}`.
The first concatenation holds 14 bits and the second 20, so a 13-bit and a 19-bit vector
cannot carry them.

**Fix.** rtl/athalf_ctrl_cosim.sv keeps the concatenations and their order, with
`in_vec[13:0]` (in_vec[13] = rst_n) and `out_vec[19:0]` (out_vec[19] = bias_en,
out_vec[0] = reg_rdata[0]). A deck that lists the nodes in the order of the concatenations,
highest first, is right either way. The logic bench runs a tiny deck of the wrapper alone
first (athalf/logicbench.py, wrapper_check: reset values, bias_en on the third clk edge after
the release, a TRIM write) and stops with an Error when a bit lands elsewhere; a test
(tests/test_logicbench.py) shows that a reversed output list is caught.
