    logic       ref_clk   = 1'b0;
    logic       rst_n;
    logic       div_clk   = 1'b0;
    logic       presc_clk = 1'b0;
    logic       hi        = 1'b0;
    logic       lo        = 1'b0;
    logic [3:0] addr      = 4'h0;
    logic [7:0] wdata     = 8'h00;
    logic       we        = 1'b0;

    logic [7:0] rdata;
    logic       en;
    logic       en_ldo;
    logic [5:0] band;
    logic [3:0] n;
    logic [1:0] m;
    logic [1:0] icp;
    logic       preset;
    logic       hold;
    logic [1:0] vset_sel;
    logic       div_rst_n;
    logic       wcomp_clk;
    logic       locked;
    logic       lol;
    logic       cal_fail;
    logic       freq_alarm;

    dravik_ctrl dut (.*);

    always #10 ref_clk = ~ref_clk;
    always #7.1 presc_clk = ~presc_clk;

    task automatic write(input logic [3:0] address, input logic [7:0] value);
        @(negedge ref_clk);
        addr  = address;
        wdata = value;
        we    = 1'b1;
        @(negedge ref_clk);
        we    = 1'b0;
    endtask
