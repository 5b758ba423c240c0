// Reset test of athalf_ctrl (python3 -m athalf.bench reset runs it in Icarus; athalf/xinit.py
// runs it in Verilator from random initial values).
//
// The logic starts from the simulator's initial state (Icarus: every flop x, with rst_n
// unknown too), runs its clock, then rst_n goes low for 200 ns and is released. At each
// check time every output bit is printed, with reg_rdata for each of the four register
// addresses: a line
//     CHECK <phase> <time_ns> <addr> <20 characters: 0, 1, x or z>
// in the order {bias_en, hold, band[3:0], trim[2:0], dcc_en, lock, cal_fail, reg_rdata[7:0]}
// (the order of the cosim wrapper's out_vec). athalf/resetbench.py holds the value that the
// logic's header says each must have. The phases (plusarg +fb=PHASE):
//   idle    fb200 and fb50 held low, pok high: the search counts nothing and stops in FAIL
//   toggle  fb200 at 200 MHz (5.000 ns, high a third of the period as div3_cmos makes it,
//           its rising edges 2.3 ns off clk's), fb50 a quarter of it, pok high: LOCKED
//   nopok   fb200 and fb50 as in toggle, pok low: no lock; three TRACK time-outs, FAIL
// Check times: during reset, then 0.1, 1.5, 3, 4.2, 7, 8.2, 10 and 12 us after its release
// (nopok also 18.5, 30 and 53 us); then rst_n goes low again (from LOCKED in toggle, from
// FAIL in idle and nopok) with a check during that reset and 0.1 us after its release. The
// last line is `DONE <phase>`. Each check bumps `checks`, which the flop watch
// (athalf_ctrl_flops.sv, compiled beside this bench for the RTL in Icarus) follows.
`timescale 1ns / 1ps

module athalf_ctrl_reset_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       fb50 = 1'b0;
    logic       fb200 = 1'b0;
    logic       pok = 1'b1;
    logic       reg_we = 1'b0;
    logic [1:0] reg_addr = 2'd0;
    logic [7:0] reg_wdata = 8'd0;
    wire  [7:0] reg_rdata;
    wire        bias_en, hold, dcc_en, lock, cal_fail;
    wire  [3:0] band;
    wire  [2:0] trim;
    bit         toggle = 1'b0;
    bit         watch = 1'b0;     // the flop watch runs (from the first release to the end)
    int         checks = 0;
    int         fbq = 0;
    string      phase = "idle";

    athalf_ctrl dut (
        .clk(clk), .rst_n(rst_n), .fb50(fb50), .fb200(fb200), .pok(pok), .reg_we(reg_we),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .bias_en(bias_en),
        .hold(hold), .band(band), .trim(trim), .dcc_en(dcc_en), .lock(lock), .cal_fail(cal_fail)
    );

    always #10 clk = ~clk;                      // 50 MHz, rising at 10, 30, 50 ns ...

    initial begin                               // fb200: 200 MHz when toggling
        #2.3;
        forever begin
            if (toggle) fb200 = 1'b1;
            #1.667;
            fb200 = 1'b0;
            #3.333;
        end
    end
    always @(posedge fb200) begin               // fb50: fb200 divided by 4
        fbq <= fbq + 1;
        if (fbq % 2 == 1) fb50 <= ~fb50;
    end

    task automatic check();
        for (int a = 0; a < 4; a++) begin
            reg_addr = 2'(a);
            #1;
            $display("CHECK %s %0.1f %0d %b", phase, $realtime, a,
                     {bias_en, hold, band, trim, dcc_en, lock, cal_fail, reg_rdata});
        end
        checks = checks + 1;
    endtask

    // wait until T_US microseconds after the time T0_NS, then check
    task automatic check_at(input real t0_ns, input real t_us);
        #(t0_ns + 1000.0 * t_us - $realtime);
        check();
    endtask

    real t_rel;
    initial begin
        if ($test$plusargs("fb=toggle")) begin
            toggle = 1'b1;
            phase = "toggle";
        end else if ($test$plusargs("fb=nopok")) begin
            toggle = 1'b1;
            pok = 1'b0;
            phase = "nopok";
        end
        #95   rst_n = 1'b0;
        #100  check();                          // during reset
        #96   check();
        rst_n = 1'b1;                           // released at 299 ns
        watch = 1'b1;
        t_rel = $realtime;
        check_at(t_rel, 0.1);                   // BIAS
        check_at(t_rel, 1.5);                   // PARK
        check_at(t_rel, 3.0);                   // the search's first trial (code 8)
        check_at(t_rel, 4.2);                   // its second
        check_at(t_rel, 7.0);                   // its fourth
        check_at(t_rel, 8.2);                   // TRACK, or idle: the fifth window (code 0)
        check_at(t_rel, 10.0);                  // LOCKED, FAIL (idle) or TRACK (nopok)
        check_at(t_rel, 12.0);
        if (phase == "nopok") begin
            check_at(t_rel, 18.5);              // PARK after the first TRACK time-out
            check_at(t_rel, 30.0);              // TRACK after the second search
            check_at(t_rel, 53.0);              // FAIL after the third time-out
        end
        #100  rst_n = 1'b0;                     // reset again, from LOCKED or FAIL
        #100  check();
        #96   rst_n = 1'b1;
        t_rel = $realtime;
        check_at(t_rel, 0.1);                   // BIAS again
        #1 $display("DONE %s", phase);
        $finish;
    end
endmodule
