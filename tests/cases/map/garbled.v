module garbled (
  input  a,
  output y
;
  assign y = ~a
endmodule
