// dravik_ctrl with DIV, prescaler and window comparator signals made from the loop model's numbers.
`timescale 1ns / 1fs

module dravik_bench #(
  parameter real REF_HALF_NS = 10.0
);

  // REFERENCE
  reg ref_clk = 1'b0;
  always #(REF_HALF_NS) ref_clk = ~ref_clk;

  // REGISTER PORT AND RESET
  reg rst_n = 1'b1;
  reg [3:0] addr = 4'd0;
  reg [7:0] wdata = 8'd0;
  reg we = 1'b0;

  // DIV EDGES
  // Python writes up to four edge delays (ns from now) and the pulse width once a cycle,
  // then toggles div_kick. Nonblocking delayed writes let an edge land in a later cycle.
  reg div_clk = 1'b0;
  reg div_kick = 1'b0;
  integer div_count = 0;
  real div_at0 = 0.0, div_at1 = 0.0, div_at2 = 0.0, div_at3 = 0.0;
  real div_high = 1.0;

  always @(div_kick) begin
    if (div_count > 0) begin
      div_clk <= #(div_at0) 1'b1;
      div_clk <= #(div_at0 + div_high) 1'b0;
    end
    if (div_count > 1) begin
      div_clk <= #(div_at1) 1'b1;
      div_clk <= #(div_at1 + div_high) 1'b0;
    end
    if (div_count > 2) begin
      div_clk <= #(div_at2) 1'b1;
      div_clk <= #(div_at2 + div_high) 1'b0;
    end
    if (div_count > 3) begin
      div_clk <= #(div_at3) 1'b1;
      div_clk <= #(div_at3 + div_high) 1'b0;
    end
  end

  // PRESCALER OUTPUT
  // Half period of the divide-by-8 output, zero while the output clock is stopped
  real presc_half = 0.0;
  reg presc_clk = 1'b0;

  always begin
    if (presc_half > 0.0) #(presc_half) presc_clk = ~presc_clk;
    else #(REF_HALF_NS);
  end

  // WINDOW COMPARATORS
  // Both latches power up high, the state in which lock can never be seen without clocking.
  real vctrl = 0.0, vlo = 0.0, vhi = 0.0, offset_lo = 0.0, offset_hi = 0.0;
  reg hi = 1'b1, lo = 1'b1;
  wire wcomp_clk;

  always @(posedge wcomp_clk) begin
    hi <= #(REF_HALF_NS) (vctrl > vhi + offset_hi);
    lo <= #(REF_HALF_NS) (vctrl < vlo + offset_lo);
  end

  // CONTROLLER
  wire [7:0] rdata;
  wire en, en_ldo, preset, hold, div_rst_n;
  wire [5:0] band;
  wire [3:0] n;
  wire [1:0] m, icp, vset_sel;
  wire locked, lol, cal_fail, freq_alarm;

  dravik_ctrl ctrl (
    .ref_clk(ref_clk), .rst_n(rst_n), .div_clk(div_clk), .presc_clk(presc_clk),
    .hi(hi), .lo(lo), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .en(en), .en_ldo(en_ldo), .band(band), .n(n), .m(m), .icp(icp), .preset(preset), .hold(hold),
    .vset_sel(vset_sel), .div_rst_n(div_rst_n), .wcomp_clk(wcomp_clk),
    .locked(locked), .lol(lol), .cal_fail(cal_fail), .freq_alarm(freq_alarm)
  );

endmodule
