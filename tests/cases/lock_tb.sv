// Test input of tests/test_lock.py, not a design: athalf_ctrl's lock and loss of lock. fb200
// runs at 200 MHz (high a third of the period, as div3_cmos makes it), fb50 a quarter of it,
// so every search window counts 256 and the search ends on band 15. pok changes on fb200's
// rising edges, as the sampler's output does, and follows the scenario +case=NAME:
//   early    pok high throughout
//   late     pok high from +pok_us=T (us after the release) on
//   runs     pok low at one falling edge in every +period=N (high N - 1 in a row)
//   glitch   pok high, then low for 20 ns at 9.5 us and every 3 us after, four times
//   sparse   the same glitches every 12 us
//   slip     pok high; fb200 5.01 ns from 9.5 us on (0.2 % slow)
//   shortlock  pok low to 24 us, high to 30 us (lock from 25.95 us: 6 windows held), low after
//   longlock   pok low to 24 us, high to 40 us (lock from 25.95 us: 22 windows held), low after
//   refstop  pok high; clk (the reference divided by 4) stops low at +stop_us=T and runs again
//            from +back_us=T (none when 0), fb200 and fb50 running on; reg_addr at CTRL,
//            whose bit 2 (ref_lost) prints as `LOST <us> <0|1>` at each change
// Each change of lock, cal_fail or hold prints
//     EVENT <us after the release> lock <0|1> cal_fail <0|1> hold <0|1> band <code> state <n>
// and the run ends with `DONE` at +end_us=T (default 60) after the release.
`timescale 1ns / 1ps

module lock_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       fb50 = 1'b0;
    logic       fb200 = 1'b0;
    logic       pok = 1'b0;
    wire  [7:0] reg_rdata;
    wire        bias_en, hold, dcc_en, lock, cal_fail;
    wire  [3:0] band;
    wire  [2:0] trim;
    int         fbq = 0;
    int         edges = 0;
    real        period = 5.0;
    real        t_rel = 100.0;
    real        pok_us = 0.0, end_us = 60.0, stop_us = 0.0, back_us = 0.0;
    logic       clk_run = 1'b1;
    int         nrun = 32;
    string      name;
    int         sc = -1;        // the scenario's number, in the order of the list above
    localparam int EARLY = 0, LATE = 1, RUNS = 2, GLITCH = 3, SPARSE = 4, SLIP = 5, SHORTLOCK = 6,
                   LONGLOCK = 7, REFSTOP = 8;

    athalf_ctrl dut (
        .clk(clk), .rst_n(rst_n), .fb50(fb50), .fb200(fb200), .pok(pok), .reg_we(1'b0),
        .reg_addr(sc == REFSTOP ? 2'd0 : 2'd2), .reg_wdata(8'd0), .reg_rdata(reg_rdata), .bias_en(bias_en), .hold(hold),
        .band(band), .trim(trim), .dcc_en(dcc_en), .lock(lock), .cal_fail(cal_fail)
    );

    always #10 clk = clk_run ? !clk : 1'b0;
    initial begin
        #2.3;
        forever begin
            fb200 = 1'b1;
            #(period / 3.0);
            fb200 = 1'b0;
            #(period * 2.0 / 3.0);
        end
    end
    always @(posedge fb200) begin
        fbq <= fbq + 1;
        if (fbq % 2 == 1) fb50 <= ~fb50;
    end

    function automatic real us();
        return ($realtime - t_rel) / 1000.0;
    endfunction

    // pok on fb200's rising edges
    always @(posedge fb200) begin
        edges <= edges + 1;
        case (sc)
            LATE:      pok <= us() >= pok_us;
            RUNS:      pok <= (edges % nrun) != nrun - 1;
            SHORTLOCK: pok <= us() >= 24.0 && us() < 30.0;
            LONGLOCK:  pok <= us() >= 24.0 && us() < 40.0;
            default: ;
        endcase
    end

    always @(reg_rdata[2])
        if (rst_n && sc == REFSTOP) $display("LOST %0.4f %0d", us(), reg_rdata[2]);

    always @(lock or cal_fail or hold)
        if (rst_n)
            $display("EVENT %0.4f lock %0d cal_fail %0d hold %0d band %0d state %0d", us(), lock,
                     cal_fail, hold, band, dut.state);

    initial begin
        if (!$value$plusargs("case=%s", name)) name = "early";
        void'($value$plusargs("pok_us=%f", pok_us));
        void'($value$plusargs("end_us=%f", end_us));
        void'($value$plusargs("period=%d", nrun));
        void'($value$plusargs("stop_us=%f", stop_us));
        void'($value$plusargs("back_us=%f", back_us));
        if (name == "early") sc = EARLY;
        if (name == "late") sc = LATE;
        if (name == "runs") sc = RUNS;
        if (name == "glitch") sc = GLITCH;
        if (name == "sparse") sc = SPARSE;
        if (name == "slip") sc = SLIP;
        if (name == "shortlock") sc = SHORTLOCK;
        if (name == "longlock") sc = LONGLOCK;
        if (name == "refstop") sc = REFSTOP;
        if (sc < 0) begin
            $display("ERROR unknown case %s", name);
            $finish;
        end
        if (sc == EARLY || sc == GLITCH || sc == SPARSE || sc == SLIP || sc == REFSTOP) pok = 1'b1;
        #100 rst_n = 1'b1;
        fork
            begin
                if (sc == GLITCH || sc == SPARSE) begin
                    #(9500.0 - 100.0);
                    repeat (4) begin
                        pok = 1'b0;
                        #20 pok = 1'b1;
                        #((sc == GLITCH ? 3000.0 : 12000.0) - 20.0);
                    end
                end
                if (sc == REFSTOP) begin
                    #(stop_us * 1000.0);
                    @(negedge clk) clk_run = 1'b0;
                    if (back_us > 0.0) begin
                        #(t_rel + back_us * 1000.0 - $realtime);
                        clk_run = 1'b1;
                    end
                end
                if (sc == SLIP) begin
                    #(9500.0 - 100.0);
                    period = 5.01;
                end
            end
        join_none
        #(end_us * 1000.0);
        $display("DONE");
        $finish;
    end
endmodule
