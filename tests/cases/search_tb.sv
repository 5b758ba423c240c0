// Test input of tests/test_search.py, not a design: athalf_ctrl's band search against an
// oscillator whose frequency is set by the band code. fb200 runs at the frequency that the
// file +table=PATH gives for the code on `band` (16 lines, fb200's half period in fs for codes
// 0 to 15, read with $readmemh as hex), fb50 is fb200 divided by 4, clk 50 MHz. +phase=N
// (ps) delays fb200's first edge, so that the windows start at another phase of it. The run
// ends when hold falls (the search ended and the loop would close) or cal_fail rises, and
// prints one line
//     RESULT band <code> cal_fail <0|1> hold <0|1> count <COUNT register, signed> t_ns <time>
// or `RESULT none` when neither happened within 12 us of reset.
`timescale 1ns / 1fs

module search_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       fb200 = 1'b0;
    logic       fb50 = 1'b0;
    logic [1:0] div = 2'd0;
    logic [1:0] reg_addr = 2'd3;          // COUNT
    wire  [7:0] reg_rdata;
    wire        bias_en, hold, dcc_en, lock, cal_fail;
    wire  [3:0] band;
    wire  [2:0] trim;
    logic [63:0] half [0:15];             // fb200's half period in fs, per code
    string      path;
    int         phase_ps;

    athalf_ctrl dut (
        .clk(clk), .rst_n(rst_n), .fb50(fb50), .fb200(fb200), .pok(1'b0), .reg_we(1'b0), .reg_addr(reg_addr),
        .reg_wdata(8'd0), .reg_rdata(reg_rdata), .bias_en(bias_en), .hold(hold),
        .band(band), .trim(trim), .dcc_en(dcc_en), .lock(lock), .cal_fail(cal_fail)
    );

    always #10 clk = ~clk;                // 50 MHz

    initial begin
        if (!$value$plusargs("table=%s", path)) begin
            $display("RESULT error no table");
            $finish;
        end
        if (!$value$plusargs("phase=%d", phase_ps)) phase_ps = 0;
        $readmemh(path, half);
        #(phase_ps * 1ps);
        forever begin
            // an unknown code (before reset) runs at code 8's frequency
            if ($isunknown(band)) #(half[8] * 1fs) fb200 = ~fb200;
            else #(half[band] * 1fs) fb200 = ~fb200;
        end
    end

    always @(posedge fb200) begin
        div <= div + 2'd1;
        if (div == 2'd1 || div == 2'd3) fb50 <= ~fb50;
    end

    initial begin
        #5   rst_n = 1'b0;
        #100 rst_n = 1'b1;
        fork
            begin
                @(posedge cal_fail or negedge hold);
                #1;
                $display("RESULT band %0d cal_fail %0d hold %0d count %0d t_ns %0.1f", band, cal_fail,
                         hold, $signed(reg_rdata), $realtime);
            end
            begin
                #12000 $display("RESULT none");
            end
        join_any
        $finish;
    end
endmodule
