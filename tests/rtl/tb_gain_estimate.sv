// Band-step gain estimates of dravik_gain_estimate against vectors that the model's mirror wrote.

`timescale 1ns / 1ps

module tb_gain_estimate;

    localparam int FIELDS  = 8;
    localparam int VECTORS = 64;
    localparam int SETTLE  = 160;  // two rounds of the serial divider and a margin

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b0;
    logic [11:0] delta   = 12'd0;
    logic [11:0] count_up;
    logic [11:0] count_down;
    logic [11:0] gain_up;
    logic [11:0] gain_down;

    always #10 ref_clk = ~ref_clk;

    dravik_gain_estimate estimate_up (
        .ref_clk (ref_clk), .rst_n (rst_n), .delta (delta), .count (count_up), .estimate (gain_up)
    );

    dravik_gain_estimate estimate_down (
        .ref_clk (ref_clk), .rst_n (rst_n), .delta (delta), .count (count_down), .estimate (gain_down)
    );

    // Calibration count plus eight slopes for every band above the calibrated one, clamped to 12 bits
    function automatic logic [11:0] slowed(input int count, input int band, input int calibrated,
                                           input int slope);
        int value;
        value = count + (band - calibrated) * slope * 8;
        slowed = (value < 0) ? 12'd0 : (value > 4095 ? 12'hfff : 12'(value));
    endfunction

    logic [11:0] words [0:FIELDS*VECTORS];
    int mismatches = 0;
    int total;
    logic [11:0] last;

    initial begin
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
            delta      = words[base];
            count_down = slowed(words[base + 1], words[base + 4], words[base + 3], words[base + 5]);
            count_up   = slowed(words[base + 2], words[base + 4], words[base + 3], words[base + 5]);
            repeat (SETTLE) @(posedge ref_clk);
            @(negedge ref_clk);
            if (gain_up !== words[base + 6] || gain_down !== words[base + 7]) begin
                mismatches++;
                $display("vector %0d: up %0d down %0d, expected %0d and %0d", index,
                         gain_up, gain_down, words[base + 6], words[base + 7]);
            end
        end
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
