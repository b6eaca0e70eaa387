// one inverter, the smallest mapped design
module inverter (
  input  a,
  output y
);
  assign y = ~a;
endmodule
