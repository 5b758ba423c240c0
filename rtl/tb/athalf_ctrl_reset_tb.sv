// Reset test of athalf_ctrl in Icarus (python3 -m athalf.bench reset runs it).
//
// The logic starts from Icarus's unknown state (every flop x) with rst_n unknown too, runs
// its clock, then rst_n goes low for 200 ns and is released. At each check time (during
// reset and 0.1, 1, 3 and 10 us after its release) every output bit is printed, with
// reg_rdata for each of the four register addresses: a line
//     CHECK <phase> <time_ns> <addr> <20 characters: 0, 1, x or z>
// in the order {bias_en, hold, band[3:0], trim[2:0], dcc_en, lock, cal_fail, reg_rdata[7:0]}
// (the order of the cosim wrapper's out_vec). +fb=idle holds fb200 and fb50 low; +fb=toggle
// runs fb200 at 207.2 MHz (4.825 ns) and fb50 at a quarter of it, 51.8 MHz (19.3 ns), as the
// feedback divider makes them, asynchronous to clk. The last line is `DONE <phase>`.
`timescale 1ns / 1ps

module athalf_ctrl_reset_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       fb50 = 1'b0;
    logic       fb200 = 1'b0;
    logic [1:0] quarter = 2'd0;
    logic       reg_we = 1'b0;
    logic [1:0] reg_addr = 2'd0;
    logic [7:0] reg_wdata = 8'd0;
    wire  [7:0] reg_rdata;
    wire        bias_en, hold, dcc_en, lock, cal_fail;
    wire  [3:0] band;
    wire  [2:0] trim;
    bit         toggle;
    string      phase;

    athalf_ctrl dut (
        .clk(clk), .rst_n(rst_n), .fb50(fb50), .fb200(fb200), .reg_we(reg_we), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .bias_en(bias_en), .hold(hold),
        .band(band), .trim(trim), .dcc_en(dcc_en), .lock(lock), .cal_fail(cal_fail)
    );

    always #10 clk = ~clk;                      // 50 MHz
    always #2.4125 if (toggle) fb200 = ~fb200;  // 207.2 MHz when toggling
    always @(posedge fb200) begin               // fb50: fb200 divided by 4
        quarter <= quarter + 2'd1;
        if (quarter[0]) fb50 <= ~fb50;
    end

    task automatic check(input real t_ns);
        for (int a = 0; a < 4; a++) begin
            reg_addr = 2'(a);
            #1;
            $display("CHECK %s %0.1f %0d %b", phase, $realtime,  a,
                     {bias_en, hold, band, trim, dcc_en, lock, cal_fail, reg_rdata});
        end
    endtask

    initial begin
        toggle = 1'b0;
        phase = "idle";
        if ($test$plusargs("fb=toggle")) begin
            toggle = 1'b1;
            phase = "toggle";
        end
        #95   rst_n = 1'b0;
        #100  check(0);                         // during reset
        #96   check(0);
        rst_n = 1'b1;                           // released at about 300 ns
        #100  check(0);
        #900  check(0);
        #2000 check(0);
        #7000 check(0);
        $display("DONE %s", phase);
        $finish;
    end
endmodule
