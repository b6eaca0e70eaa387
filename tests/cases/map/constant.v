// logic that reduces to a constant, so no cell is placed
module constant (
  input  a,
  output y
);
  assign y = a & ~a;
endmodule
