// Self-check of dravik_ctrl against a behavioural DIV whose rate follows band and VSET_SEL.

`timescale 1ns / 1ps

module tb_ctrl;

    `include "dravik_icp_table.svh"

    `include "ctrl_harness.svh"

    initial rst_n = 1'b0;

    // BEHAVIOURAL DIV
    // Each band is 2 % faster than the one below, and VLO and VHI move the rate by -gain and +gain.
    real  target;        // band, with its fraction, that runs at the reference rate at VPRE
    real  gain;
    real  rate;
    logic follow = 1'b0; // DIV rises 0.2 ns after REF, as in lock
    logic skip   = 1'b0; // drop one DIV edge

    always @* begin
        rate = 1.02 ** ($itor(band) - target);
        if (vset_sel == 2'd0)      rate = rate * (1.0 - gain);
        else if (vset_sel != 2'd1) rate = rate * (1.0 + gain);
    end

    initial begin
        #3.7;
        forever
            if (follow) begin
                @(posedge ref_clk);
                #0.2;
                if (skip) skip = 1'b0;
                else      div_clk = 1'b1;
                #10 div_clk = 1'b0;
            end else if (!div_rst_n) begin
                div_clk = 1'b0;
                #1;
            end else
                #(10.0 / rate) div_clk = !div_clk;
    end

    // CHECKS
    int failures = 0;

    task automatic check(input logic condition, input string name);
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0t: state %0d band %0d icp %0d", name, $time, dut.state, band, icp);
        end
    endtask

    // The gain check: one setting up below CHECK_LOW, one down above CHECK_HIGH
    function automatic logic [1:0] expected_icp(input real delta);
        if (delta < ICP_CHECK_LOW)       expected_icp = 2'(ICP_FIXED_SETTING + 1);
        else if (delta > ICP_CHECK_HIGH) expected_icp = 2'(ICP_FIXED_SETTING - 1);
        else                             expected_icp = 2'(ICP_FIXED_SETTING);
    endfunction

    // Tuning gains that put the count difference well below CHECK_LOW and above CHECK_HIGH near band 40
    real low_gain;
    real high_gain;

    task automatic read(input logic [3:0] address, output logic [7:0] value);
        @(negedge ref_clk);
        addr = address;
        #1 value = rdata;
    endtask

    task automatic restart(input real band_target, input real band_gain);
        follow = 1'b0;
        hi     = 1'b0;
        lo     = 1'b0;
        target = band_target;
        gain   = band_gain;
        rst_n  = 1'b0;
        repeat (4) @(negedge ref_clk);
        rst_n  = 1'b1;
    endtask

    task automatic wait_state(input logic [2:0] code, input int cycles);
        repeat (cycles) begin
            @(posedge ref_clk);
            if (dut.state == code) return;
        end
    endtask

    // Checks the calibrated band and ICP, then locks with DIV on REF
    task automatic calibrate(input string name, input int band_expected);
        real delta;
        wait_state(3'd5, 12000);
        check(dut.state == 3'd5, {name, ": released"});
        check(band == 6'(band_expected), {name, ": band"});
        check(!cal_fail, {name, ": no CAL_FAIL"});
        delta = 1024.0 * (1.02 ** ($itor(band) - target)) * 2.0 * gain;
        check(icp == expected_icp(delta), {name, ": ICP"});
        check(!preset && !hold && vset_sel == 2'd1, {name, ": preset released at VPRE"});
        follow = 1'b1;
        wait_state(3'd6, 400);
        check(locked && !lol, {name, ": locked"});
    endtask

    // Every count of asynchronous DIV edges through the Gray counter is within one edge
    real expected_count;
    int  counts = 0;

    always @(posedge ref_clk)
        if (rst_n && dut.count_done && !follow) begin
            expected_count = rate * ((dut.state == 3'd4) ? ICP_GAIN_CYCLES : 128);
            check(($itor(dut.result) - expected_count) ** 2 <= 1.0, "edge count within one edge");
            counts++;
        end

    // Watchdog
    initial begin
        #2ms;
        $display("FAIL time-out at %0t", $time);
        $display("failures = %0d", failures + 1);
        $finish;
    end

    logic [7:0] value;
    logic [5:0] band_locked;
    logic [1:0] icp_locked;
    int         pulses;

    initial begin
        target    = 40.35;
        gain      = 0.06;
        low_gain  = 0.8 * ICP_CHECK_LOW / 2048.0;
        high_gain = 1.2 * ICP_CHECK_HIGH / 2048.0;

        // ENABLES
        restart(40.35, 0.14);
        @(negedge ref_clk);
        check(icp == 2'(ICP_FIXED_SETTING), "fixed pump setting at reset");
        wait_state(3'd1, 4);
        @(negedge ref_clk);
        check(en && !en_ldo, "bias enabled first, regulator still off");
        repeat (120) @(negedge ref_clk);
        check(dut.state == 3'd1 && !en_ldo, "regulator off through the bias wait");
        wait_state(3'd2, 20);
        @(negedge ref_clk);
        check(en && en_ldo, "regulator enabled after the bias wait");

        // SEARCH AND GAIN
        restart(40.35, 0.14);
        calibrate("mid band", 40);

        restart(17.7, 0.12);
        calibrate("nearer upper band", 18);

        restart(5.2, 0.17);
        calibrate("nearer lower band", 5);

        restart(64.5, 0.06);
        calibrate("top band at VHI", 63);

        restart(-0.7, 0.06);
        calibrate("bottom band at VLO", 0);

        // CALIBRATION FAILURE
        restart(66.0, 0.03);
        wait_state(3'd7, 12000);
        check(cal_fail && dut.state == 3'd7 && band == 6'd63, "above the top band: CAL_FAIL");
        check(preset && hold, "above the top band: preset held");

        restart(-3.0, 0.03);
        wait_state(3'd7, 12000);
        check(cal_fail && band == 6'd0, "below the bottom band: CAL_FAIL");

        // WINDOW COMPARATOR CLOCK
        restart(40.35, high_gain);
        calibrate("drift start", 40);
        check(icp == 2'(ICP_FIXED_SETTING - 1), "drift start: a fast ring takes the setting below");
        pulses = 0;
        repeat (160) begin
            @(posedge wcomp_clk);
            pulses++;
        end
        check(pulses == 160, "comparator clock runs");

        // DRIFT TRACKING
        band_locked = band;
        icp_locked = icp;
        @(negedge wcomp_clk);
        hi = 1'b1;
        repeat (2) @(negedge wcomp_clk);
        check(band == band_locked, "drift: no step after two samples");
        @(negedge wcomp_clk);
        check(band == band_locked + 6'd1, "drift: step up after three samples");
        check(icp == icp_locked, "drift: ICP kept through the step up");
        repeat (12) @(negedge wcomp_clk);
        check(band == band_locked + 6'd1, "drift: hold-off");
        repeat (8) @(negedge wcomp_clk);
        check(band == band_locked + 6'd2, "drift: second step after hold-off");
        hi = 1'b0;
        lo = 1'b1;
        repeat (16) @(negedge wcomp_clk);
        check(band == band_locked + 6'd2, "drift: hold-off after the second step");
        repeat (4) @(negedge wcomp_clk);
        check(band == band_locked + 6'd1, "drift: step down");
        check(icp == icp_locked, "drift: ICP kept through the step down");
        lo = 1'b0;
        check(locked && !lol, "drift: lock kept");

        // LOSS OF LOCK
        repeat (40) @(posedge ref_clk);
        skip = 1'b1;
        repeat (8) @(posedge ref_clk);
        check(lol && !locked && dut.state == 3'd5, "slip inside the window: LOL and acquisition");
        read(4'h3, value);
        check(value[1] && !value[0], "STATUS lol_seen");
        wait_state(3'd6, 600);
        check(locked && !lol, "relock after a slip");
        write(4'h3, 8'h02);
        read(4'h3, value);
        check(!value[1], "lol_seen cleared");

        hi = 1'b1;
        repeat (40) @(posedge ref_clk);
        skip = 1'b1;
        repeat (8) @(posedge ref_clk);
        check(dut.state == 3'd2 && preset, "slip outside the window: search restarts");
        check(icp == 2'(ICP_FIXED_SETTING), "slip outside the window: fixed pump setting");
        hi = 1'b0;

        // RATIO REGISTER
        restart(40.35, low_gain);
        calibrate("ratio start", 40);
        check(icp == 2'(ICP_FIXED_SETTING + 1), "ratio start: a slow ring takes the setting above");
        read(4'h1, value);
        check(value == 8'h1b, "RATIO reset value 11.25");
        write(4'h1, 8'h1c);
        read(4'h1, value);
        check(value == 8'h1b, "12.25 refused");
        read(4'h3, value);
        check(value[4] && locked, "ratio_refused set, lock kept");
        write(4'h1, 8'h08);
        check(n == 4'd11 && m == 2'd1, "8.00 refused");
        write(4'h1, 8'h39);
        check(n == 4'd9 && m == 2'd3 && !div_rst_n && preset, "9.75 accepted: divider reset and search");
        check(icp == 2'(ICP_FIXED_SETTING), "9.75 accepted: fixed pump setting");
        write(4'h3, 8'h10);
        read(4'h3, value);
        check(!value[4], "ratio_refused cleared");
        follow = 1'b0;
        calibrate("after a ratio write", 40);
        write(4'h0, 8'h0b);
        check(dut.state == 3'd2 && preset && !locked, "restart bit: search again");
        check(icp == 2'(ICP_FIXED_SETTING), "restart bit: fixed pump setting");
        read(4'h0, value);
        check(value == 8'h03, "restart bit reads 0");
        follow = 1'b0;
        calibrate("after a restart", 40);

        restart(40.35, 0.06);
        repeat (20) @(negedge ref_clk);
        write(4'h1, 8'h0a);
        check(dut.state == 3'd1 && n == 4'd10 && m == 2'd0, "ratio write in BIAS keeps the bias wait");

        // MANUAL MODE
        write(4'h0, 8'h07);
        write(4'h2, 8'h15);
        write(4'h4, 8'h02);
        check(band == 6'd21 && icp == 2'd2, "manual band and ICP");
        wait_state(3'd5, 400);
        check(dut.state == 3'd5 && !preset && band == 6'd21, "manual mode released without a search");
        write(4'h0, 8'h0f);
        check(dut.state == 3'd2 && icp == 2'd2, "manual ICP kept through a restart");
        write(4'h4, 8'h00);
        check(icp == 2'd0, "manual ICP written again");
        wait_state(3'd5, 400);
        write(4'h0, 8'h03);
        check(icp == 2'(ICP_FIXED_SETTING), "leaving manual mode: fixed pump setting");
        write(4'h2, 8'h30);
        check(band != 6'h30, "BAND write ignored in automatic mode");
        write(4'h4, 8'h03);
        check(icp == 2'(ICP_FIXED_SETTING), "ICP write ignored in automatic mode");
        calibrate("after manual mode", 40);
        check(icp == 2'(ICP_FIXED_SETTING + 1), "after manual mode: the check's setting");

        // DISABLE
        write(4'h0, 8'h00);
        @(negedge ref_clk);
        check(!en && !en_ldo && preset && hold && !div_rst_n && dut.state == 3'd0, "disabled");
        write(4'h0, 8'h03);
        @(negedge ref_clk);
        check(en && icp == 2'(ICP_FIXED_SETTING), "enabled again: fixed pump setting");

        check(counts > 80, "edge counts checked");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
