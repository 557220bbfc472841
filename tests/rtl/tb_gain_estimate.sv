// Gain estimates of dravik_ctrl at a band step against vectors that the model's mirror wrote.

`timescale 1ns / 1ps

module tb_gain_estimate;

    `include "ctrl_harness.svh"

    localparam int FIELDS  = 8;
    localparam int VECTORS = 64;
    localparam int SETTLE  = 160;  // two rounds of the serial divider and a margin

    logic [11:0] words [0:FIELDS*VECTORS];
    int mismatches = 0;
    int total;
    logic [11:0] last;

    initial begin
        rst_n = 1'b0;
        $readmemh("gain_vectors.hex", words);
        total = int'(words[0]);
        last  = words[total * FIELDS];
        if (total == 0 || total > VECTORS || $isunknown(last)) begin
            $display("FAIL vector file holds no %0d vectors", total);
            $display("mismatches = %0d", VECTORS + 1);
            $finish;
        end
        repeat (4) @(negedge ref_clk);
        rst_n = 1'b1;

        for (int index = 0; index < total; index++) begin
            int base;
            base = 1 + index * FIELDS;
            force dut.gain_delta      = words[base];
            force dut.count_lo        = words[base + 1];
            force dut.count_hi        = words[base + 2];
            force dut.calibrated_band = 6'(words[base + 3]);
            force dut.band            = 6'(words[base + 4]);
            force dut.band_slope      = 8'(words[base + 5]);
            repeat (SETTLE) @(posedge ref_clk);
            @(negedge ref_clk);
            if (dut.gain_up !== words[base + 6] || dut.gain_down !== words[base + 7]) begin
                mismatches++;
                $display("vector %0d: up %0d down %0d, expected %0d and %0d", index,
                         dut.gain_up, dut.gain_down, words[base + 6], words[base + 7]);
            end
        end
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
