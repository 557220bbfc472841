// Gray-coded edge counter of a foreign clock, read by REF on its falling edge.

module dravik_edge_counter (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       edge_clk,
    output logic [3:0] edges     // edges seen since the last REF cycle
);

    // FOREIGN DOMAIN
    logic [1:0] edge_reset;
    logic [3:0] count;
    logic [3:0] gray;

    always_ff @(posedge edge_clk or negedge rst_n)
        if (!rst_n) edge_reset <= 2'b00;
        else        edge_reset <= {edge_reset[0], 1'b1};

    always_ff @(posedge edge_clk or negedge rst_n)
        if (!rst_n) begin
            count <= 4'd0;
            gray  <= 4'd0;
        end else if (edge_reset[1]) begin
            count <= count + 4'd1;
            gray  <= (count + 4'd1) ^ ((count + 4'd1) >> 1);
        end

    // CAPTURE ON REF FALLING EDGE
    // In lock the DIV and REF rising edges coincide, so the capture sits half a period away.
    logic [3:0] capture_first;
    logic [3:0] capture_second;

    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            capture_first  <= 4'd0;
            capture_second <= 4'd0;
        end else begin
            capture_first  <= gray;
            capture_second <= capture_first;
        end

    // GRAY TO BINARY
    logic [3:0] binary;
    logic [3:0] previous;

    assign binary = capture_second ^ (capture_second >> 1) ^ (capture_second >> 2)
                    ^ (capture_second >> 3);

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) previous <= 4'd0;
        else        previous <= binary;

    assign edges = binary - previous;

endmodule
