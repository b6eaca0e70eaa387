// a transparent latch, which abc leaves as an internal cell
module latch (
  input      enable,
  input      data,
  output reg q
);
  always @*
    if (enable)
      q = data;
endmodule
