// ==============================================================================
// seq_two_cells.v  two-cell mapped netlist with a known SPICE view
// ==============================================================================

module pair(clk, rst_n, d, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] d;
  wire [1:0] d;
  output q;
  wire q;
  wire \n$1 ;
  sg13g2_nand2_1 _0_ (
    .B(d[1]),
    .A(d[0]),
    .Y(\n$1 )
  );
  sg13g2_dfrbpq_1 _1_ (
    .RESET_B(rst_n),
    .D(\n$1 ),
    .CLK(clk),
    .Q(q)
  );
endmodule
