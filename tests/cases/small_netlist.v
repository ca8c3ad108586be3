//------------------------------------------------------------------------------
// small_netlist.v    gate-level case for the netlist reader tests
//------------------------------------------------------------------------------
module small(a, y, clk);
  input [1:0] a;
  wire [1:0] a;
  input clk;
  output y;
  wire _0_;
  cell_delay _1_ (
    .A(a[0]),
    .X(_0_)
  );
  cell_flop _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(y)
  );
  cell_flop \flop$2  (
    .CLK(clk),
    .D(a[1]),
    .Q()
  );
  assign y = _0_;
endmodule
