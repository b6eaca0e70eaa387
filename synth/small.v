// four-bit adder with a bitwise path, for mapping onto the combinational cells
module small (
  input  [3:0] a,
  input  [3:0] b,
  input        carry_in,
  input        select,
  output [4:0] y
);
  wire [4:0] sum = a + b + carry_in;
  wire [3:0] either = (~a & ~b) | (a & b);

  assign y = select ? sum : {1'b0, either};
endmodule
