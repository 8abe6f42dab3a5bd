// two mirror adders, the carry of the first into the second
module two_cells (input a0, b0, ci, a1, b1, output s0, s1, co);
  wire c1;
  apsis_famir_1 fa0 (.A(a0), .B(b0), .CI(ci), .S(s0), .CO(c1));
  apsis_famir_1 fa1 (.A(a1), .B(b1), .CI(c1), .S(s1), .CO(co));
endmodule
