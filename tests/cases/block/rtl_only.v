module rtl_top (
  input  [7:0] a,
  input  [7:0] b,
  input        ci,
  output [7:0] s,
  output       co
);

  adder_rtl u_rtl (.a(a), .b(b), .ci(ci), .s(s), .co(co));

endmodule

module adder_rtl (
  input  [7:0] a,
  input  [7:0] b,
  input        ci,
  output [7:0] s,
  output       co
);

  assign {co, s} = a + b + ci;

endmodule
