// Reset test of dravik_ctrl that counts the outputs found unknown after reset is asserted.

`timescale 1ns / 1ps

module tb_reset;

    `include "ctrl_harness.svh"

    // DIV CLOCK
    // DIV runs at exactly the reference rate, 3 ns behind it, so the search settles and the loop locks.
    initial begin
        #3;
        forever #10 div_clk = ~div_clk;
    end

    // OUTPUT CHECK
    localparam int OUTPUTS = 16;

    logic [OUTPUTS-1:0] unknown_seen = '0;
    logic               checking     = 1'b0;

    function automatic logic [OUTPUTS-1:0] unknown_now();
        unknown_now = {$isunknown(rdata), $isunknown(en), $isunknown(en_ldo), $isunknown(band), $isunknown(n),
                       $isunknown(m), $isunknown(icp), $isunknown(preset), $isunknown(hold),
                       $isunknown(vset_sel), $isunknown(div_rst_n), $isunknown(wcomp_clk),
                       $isunknown(locked), $isunknown(lol), $isunknown(cal_fail),
                       $isunknown(freq_alarm)};
    endfunction

    always @(rdata, en, en_ldo, band, n, m, icp, preset, hold, vset_sel, div_rst_n, wcomp_clk,
             locked, lol, cal_fail, freq_alarm, checking)
        if (checking)
            unknown_seen = unknown_seen | unknown_now();

    always @(ref_clk)
        if (checking)
            unknown_seen = unknown_seen | unknown_now();

    // STIMULUS
    int unsigned seed = 7;

    task automatic run(input int cycles);
        repeat (cycles) begin
            @(negedge ref_clk);
            addr  = 4'($urandom(seed) % 6);
            wdata = 8'($urandom(seed));
            if ($urandom(seed) % 64 == 0) begin
                hi = ($urandom(seed) % 8) == 0;
                lo = !hi && ($urandom(seed) % 8) == 0;
            end
        end
    endtask

    initial begin
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        #1 checking = 1'b1;

        // Reset held while every input moves
        repeat (20) begin
            @(negedge ref_clk);
            addr  = 4'($urandom(seed));
            wdata = 8'($urandom(seed));
            we    = 1'($urandom(seed));
            hi    = 1'($urandom(seed));
            lo    = 1'($urandom(seed));
        end
        we = 1'b0;
        hi = 1'b0;
        lo = 1'b0;
        @(negedge ref_clk);
        rst_n = 1'b1;

        // Search, gain count, lock and drift
        run(6000);
        write(4'h1, 8'h0c);
        run(6000);
        write(4'h1, 8'h1c);
        write(4'h3, 8'h12);
        write(4'h0, 8'h07);
        write(4'h2, 8'h15);
        write(4'h4, 8'h03);
        run(2000);
        write(4'h0, 8'h00);
        run(100);
        write(4'h0, 8'h03);
        run(1000);
        rst_n = 1'b0;
        run(20);

        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
