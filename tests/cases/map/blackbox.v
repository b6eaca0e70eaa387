// an instance of a module that is only declared, which no library defines
(* blackbox *)
module spare (
  input  a,
  output y
);
endmodule

module blackbox (
  input  a,
  output y
);
  spare unit (.a(a), .y(y));
endmodule
