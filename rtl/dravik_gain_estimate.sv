// Gain count expected after the ring has slowed, by repeated division.

module dravik_gain_estimate #(
    parameter int EXPONENT = 3
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [11:0] delta,     // count difference at calibration
    input  logic [11:0] count,     // ring frequency now over 1024 of it at calibration
    output logic [11:0] estimate   // delta * (1024 / count) ** EXPONENT
);

    localparam int BITS = 22;

    logic [11:0] divisor;
    logic [11:0] remainder;
    logic [BITS-1:0] quotient;
    logic [4:0]  bit_count;
    logic [1:0]  pass;
    logic [12:0] trial;
    logic [11:0] value;

    assign trial = {remainder, quotient[BITS-1]};
    assign value = (quotient > BITS'(12'hfff)) ? 12'hfff : quotient[11:0];

    // One quotient bit a cycle. The inputs are taken afresh after every EXPONENT passes, so a
    // new estimate follows a change within two rounds of 23 * EXPONENT cycles.
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            divisor   <= 12'd0;
            remainder <= 12'd0;
            quotient  <= '0;
            bit_count <= 5'd0;
            pass      <= 2'd1;
            estimate  <= 12'd0;
        end else if (bit_count != 5'd0) begin
            bit_count <= bit_count - 5'd1;
            if (trial >= {1'b0, divisor}) begin
                remainder <= 12'(trial - {1'b0, divisor});
                quotient  <= {quotient[BITS-2:0], 1'b1};
            end else begin
                remainder <= trial[11:0];
                quotient  <= {quotient[BITS-2:0], 1'b0};
            end
        end else begin
            remainder <= 12'd0;
            bit_count <= 5'(BITS);
            if (pass == 2'd1) begin
                estimate <= value;
                divisor  <= count;
                quotient <= {delta, 10'd0};
                pass     <= 2'(EXPONENT);
            end else begin
                quotient <= {value, 10'd0};
                pass     <= pass - 2'd1;
            end
        end

endmodule
