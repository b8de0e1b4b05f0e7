/* assign.v : an assign statement aliases two nets */
module small(clk, rst_n, data, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] data;
  wire [1:0] data;
  output [1:0] q;
  wire [1:0] q;
  wire \state[0] ;
  wire _000_;
  wire low;
  assign q[0] = low;
  testcell_inv _001_ (
    .A(data[1]),
    .Y(_000_)
  );
  testcell_dff \flop[0] (
    .CLK(clk),
    .D(_000_),
    .RESET_B(rst_n),
    .Q(\state[0] )
  );
  testcell_dff flop_1 (
    .CLK(clk),
    .D(1'b1),
    .RESET_B(rst_n),
    .Q(q[1]),
    .Q_N()
  );
  testcell_inv _002_ (
    .A(\state[0] ),
    .Y(q[0])
  );
  testcell_tie tie (
    .LO(low)
  );
  testcell_inv _003_ (
    .A(low),
    .Y(_004_)
  );
endmodule
