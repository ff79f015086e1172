// ==============================================================================
// seq_unknown_cell.v  mapped netlist with a cell the kit lacks
// ==============================================================================

module pair(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  sg13g2_nand2_9 _0_ (
    .A(a),
    .B(b),
    .Y(y)
  );
endmodule
