/* kit.v : converter input of sky130_fd_sc_hd cells */
module kit(clk, rst_n, enable, q);
  input clk;
  input rst_n;
  input enable;
  output q;
  wire gated;
  wire high;
  sky130_fd_sc_hd__dlclkp_1 gate (
    .CLK(clk),
    .GATE(enable),
    .GCLK(gated)
  );
  sky130_fd_sc_hd__dfrtp_1 flop (
    .CLK(gated),
    .D(high),
    .RESET_B(rst_n),
    .Q(q)
  );
  sky130_fd_sc_hd__conb_1 tie (
    .HI(high)
  );
endmodule
