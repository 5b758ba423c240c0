// Flop watch of the reset test (athalf/resetbench.py compiles it beside
// athalf_ctrl_reset_tb.sv for the RTL in Icarus; a gate netlist has other names and runs
// without it). A second top module: it reaches every flop of athalf_ctrl (rtl/athalf_ctrl.sv)
// by its hierarchical name and prints, from the first release of reset to the end of the run,
//     XFLOP <time_ns> <name> <value>
// whenever a flop holds an x or z bit: at the release and at every change after it, so a flop
// that keeps x (no reset) is seen at once and a flop that turns x later is seen when it does.
// At the start it prints `WATCH <n>`, the number of flops watched, and after each check of
// the bench `STATE <phase> <time_ns> <state>`, the sequencer's state as a number. For the
// reset values it prints every flop's value 50 ns after each fall of rst_n (during reset) and
// 0.5 ns after each rise (at the release, before any clock edge):
//     RFLOP <phase> <time_ns> reset|release <name> <value>
// which the bench compares with its table of the reset values (RESET_VALUES).
// tests/test_resetbench.py holds this list to the flops that rtl/athalf_ctrl.sv assigns, and the
// bench fails a run in which a flop that the RTL assigns prints no value.
`timescale 1ns / 1ps

`define ATHALF_WATCH(path) \
    always @(athalf_ctrl_reset_tb.watch or path) \
        if (athalf_ctrl_reset_tb.watch && $isunknown(path)) \
            $display("XFLOP %0.1f %s %b", $realtime, `"path`", path); \
    always @(snaps) \
        $display("RFLOP %s %0.1f %s %s %b", athalf_ctrl_reset_tb.phase, $realtime, snap, `"path`", \
                 path);

module athalf_ctrl_flops;
    int    snaps = 0;         // reset-value snapshots so far
    string snap = "";         // the present one's kind: reset or release
    always @(negedge athalf_ctrl_reset_tb.rst_n) begin
        #50;
        snap = "reset";
        snaps = snaps + 1;
    end
    always @(posedge athalf_ctrl_reset_tb.rst_n) begin
        #0.5;
        snap = "release";
        snaps = snaps + 1;
    end
    initial $display("WATCH %0d", 58);
    always @(athalf_ctrl_reset_tb.checks)
        $display("STATE %s %0.1f %0d", athalf_ctrl_reset_tb.phase, $realtime,
                 athalf_ctrl_reset_tb.dut.state);
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.rsync)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.ovr_en)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.bypass)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.ovr_band)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.trim_q)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.pok1)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.pok2)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.ph_cnt)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.ph_run)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.ph_sync)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.state)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.tmr)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.start)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.sstart)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.last)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.code)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.band_q)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.bitn)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.zcheck)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.best)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.kept)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.above)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.failed)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.pgood)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.pd)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.fok)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.slip)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.sact)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.twin)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.tries)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.losses)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.held)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.bias_q)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.hold_q)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.lock_q)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.dcc_q)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.fail_q)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.resume)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.conf)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.ctog)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.rl_s)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.rl_cnt)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.rl_back)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.rl_f)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.rl_sync)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.rl_arm)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.u_fb50.fsync)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.u_fb50.bin)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.u_fb50.gray)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.u_fb50.wrap)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.u_fb50.g1)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.u_fb50.g2)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.u_fb200.fsync)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.u_fb200.bin)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.u_fb200.gray)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.u_fb200.wrap)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.u_fb200.g1)
    `ATHALF_WATCH(athalf_ctrl_reset_tb.dut.u_fb200.g2)
endmodule
