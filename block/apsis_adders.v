// structural adders are placed and routed as written here; block/dont_touch.tcl
// and block/netlist_check.tcl read the instances of adder_famir, adder_fa28,
// adder_fatg, adder_fapair and adder_kit

module apsis_adders (
  input        clk,
  input        rst_n,
  input  [7:0] a,
  input  [7:0] b,
  input        ci,
  output [7:0] s_famir,
  output       co_famir,
  output [7:0] s_fa28,
  output       co_fa28,
  output [7:0] s_fatg,
  output       co_fatg,
  output [7:0] s_fapair,
  output       co_fapair,
  output [7:0] s_kit,
  output       co_kit,
  output [7:0] s_synth,
  output       co_synth
);

  wire [7:0] a_famir, b_famir, sum_famir;
  wire       ci_famir, carry_famir;
  wire [7:0] a_fa28, b_fa28, sum_fa28;
  wire       ci_fa28, carry_fa28;
  wire [7:0] a_fatg, b_fatg, sum_fatg;
  wire       ci_fatg, carry_fatg;
  wire [7:0] a_fapair, b_fapair, sum_fapair;
  wire       ci_fapair, carry_fapair;
  wire [7:0] a_kit, b_kit, sum_kit;
  wire       ci_kit, carry_kit;
  wire [7:0] a_synth, b_synth, sum_synth;
  wire       ci_synth, carry_synth;

  // adder_famir
  apsis_regs #(.WIDTH(17)) u_famir_in (.clk(clk), .rst_n(rst_n),
    .d({ci, b, a}), .q({ci_famir, b_famir, a_famir}));
  adder_famir u_famir (.a(a_famir), .b(b_famir), .ci(ci_famir),
    .s(sum_famir), .co(carry_famir));
  apsis_regs #(.WIDTH(9)) u_famir_out (.clk(clk), .rst_n(rst_n),
    .d({carry_famir, sum_famir}), .q({co_famir, s_famir}));

  // adder_fa28
  apsis_regs #(.WIDTH(17)) u_fa28_in (.clk(clk), .rst_n(rst_n),
    .d({ci, b, a}), .q({ci_fa28, b_fa28, a_fa28}));
  adder_fa28 u_fa28 (.a(a_fa28), .b(b_fa28), .ci(ci_fa28),
    .s(sum_fa28), .co(carry_fa28));
  apsis_regs #(.WIDTH(9)) u_fa28_out (.clk(clk), .rst_n(rst_n),
    .d({carry_fa28, sum_fa28}), .q({co_fa28, s_fa28}));

  // adder_fatg
  apsis_regs #(.WIDTH(17)) u_fatg_in (.clk(clk), .rst_n(rst_n),
    .d({ci, b, a}), .q({ci_fatg, b_fatg, a_fatg}));
  adder_fatg u_fatg (.a(a_fatg), .b(b_fatg), .ci(ci_fatg),
    .s(sum_fatg), .co(carry_fatg));
  apsis_regs #(.WIDTH(9)) u_fatg_out (.clk(clk), .rst_n(rst_n),
    .d({carry_fatg, sum_fatg}), .q({co_fatg, s_fatg}));

  // adder_fapair
  apsis_regs #(.WIDTH(17)) u_fapair_in (.clk(clk), .rst_n(rst_n),
    .d({ci, b, a}), .q({ci_fapair, b_fapair, a_fapair}));
  adder_fapair u_fapair (.a(a_fapair), .b(b_fapair), .ci(ci_fapair),
    .s(sum_fapair), .co(carry_fapair));
  apsis_regs #(.WIDTH(9)) u_fapair_out (.clk(clk), .rst_n(rst_n),
    .d({carry_fapair, sum_fapair}), .q({co_fapair, s_fapair}));

  // adder_kit
  apsis_regs #(.WIDTH(17)) u_kit_in (.clk(clk), .rst_n(rst_n),
    .d({ci, b, a}), .q({ci_kit, b_kit, a_kit}));
  adder_kit u_kit (.a(a_kit), .b(b_kit), .ci(ci_kit),
    .s(sum_kit), .co(carry_kit));
  apsis_regs #(.WIDTH(9)) u_kit_out (.clk(clk), .rst_n(rst_n),
    .d({carry_kit, sum_kit}), .q({co_kit, s_kit}));

  // adder_synth
  apsis_regs #(.WIDTH(17)) u_synth_in (.clk(clk), .rst_n(rst_n),
    .d({ci, b, a}), .q({ci_synth, b_synth, a_synth}));
  adder_synth u_synth (.a(a_synth), .b(b_synth), .ci(ci_synth),
    .s(sum_synth), .co(carry_synth));
  apsis_regs #(.WIDTH(9)) u_synth_out (.clk(clk), .rst_n(rst_n),
    .d({carry_synth, sum_synth}), .q({co_synth, s_synth}));

endmodule

module apsis_regs #(parameter WIDTH = 1) (
  input              clk,
  input              rst_n,
  input  [WIDTH-1:0] d,
  output [WIDTH-1:0] q
);

  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : flop
      sg13g2_dfrbp_1 ff (.CLK(clk), .RESET_B(rst_n), .D(d[i]), .Q(q[i]), .Q_N());
    end
  endgenerate

endmodule

module adder_famir (
  input  [7:0] a,
  input  [7:0] b,
  input        ci,
  output [7:0] s,
  output       co
);

  wire c1, c2, c3, c4, c5, c6, c7;

  apsis_famir_1 fa0 (.A(a[0]), .B(b[0]), .CI(ci), .S(s[0]), .CO(c1));
  apsis_famir_1 fa1 (.A(a[1]), .B(b[1]), .CI(c1), .S(s[1]), .CO(c2));
  apsis_famir_1 fa2 (.A(a[2]), .B(b[2]), .CI(c2), .S(s[2]), .CO(c3));
  apsis_famir_1 fa3 (.A(a[3]), .B(b[3]), .CI(c3), .S(s[3]), .CO(c4));
  apsis_famir_1 fa4 (.A(a[4]), .B(b[4]), .CI(c4), .S(s[4]), .CO(c5));
  apsis_famir_1 fa5 (.A(a[5]), .B(b[5]), .CI(c5), .S(s[5]), .CO(c6));
  apsis_famir_1 fa6 (.A(a[6]), .B(b[6]), .CI(c6), .S(s[6]), .CO(c7));
  apsis_famir_1 fa7 (.A(a[7]), .B(b[7]), .CI(c7), .S(s[7]), .CO(co));

endmodule

module adder_fa28 (
  input  [7:0] a,
  input  [7:0] b,
  input        ci,
  output [7:0] s,
  output       co
);

  wire c1, c2, c3, c4, c5, c6, c7;

  apsis_fa28_1 fa0 (.A(a[0]), .B(b[0]), .CI(ci), .S(s[0]), .CO(c1));
  apsis_fa28_1 fa1 (.A(a[1]), .B(b[1]), .CI(c1), .S(s[1]), .CO(c2));
  apsis_fa28_1 fa2 (.A(a[2]), .B(b[2]), .CI(c2), .S(s[2]), .CO(c3));
  apsis_fa28_1 fa3 (.A(a[3]), .B(b[3]), .CI(c3), .S(s[3]), .CO(c4));
  apsis_fa28_1 fa4 (.A(a[4]), .B(b[4]), .CI(c4), .S(s[4]), .CO(c5));
  apsis_fa28_1 fa5 (.A(a[5]), .B(b[5]), .CI(c5), .S(s[5]), .CO(c6));
  apsis_fa28_1 fa6 (.A(a[6]), .B(b[6]), .CI(c6), .S(s[6]), .CO(c7));
  apsis_fa28_1 fa7 (.A(a[7]), .B(b[7]), .CI(c7), .S(s[7]), .CO(co));

endmodule

module adder_fatg (
  input  [7:0] a,
  input  [7:0] b,
  input        ci,
  output [7:0] s,
  output       co
);

  wire c1, c2, c3, c4, c5, c6, c7;

  apsis_fatg_1 fa0 (.A(a[0]), .B(b[0]), .CI(ci), .S(s[0]), .CO(c1));
  apsis_fatg_1 fa1 (.A(a[1]), .B(b[1]), .CI(c1), .S(s[1]), .CO(c2));
  apsis_fatg_1 fa2 (.A(a[2]), .B(b[2]), .CI(c2), .S(s[2]), .CO(c3));
  apsis_fatg_1 fa3 (.A(a[3]), .B(b[3]), .CI(c3), .S(s[3]), .CO(c4));
  apsis_fatg_1 fa4 (.A(a[4]), .B(b[4]), .CI(c4), .S(s[4]), .CO(c5));
  apsis_fatg_1 fa5 (.A(a[5]), .B(b[5]), .CI(c5), .S(s[5]), .CO(c6));
  apsis_fatg_1 fa6 (.A(a[6]), .B(b[6]), .CI(c6), .S(s[6]), .CO(c7));
  apsis_fatg_1 fa7 (.A(a[7]), .B(b[7]), .CI(c7), .S(s[7]), .CO(co));

endmodule

// even bits take the carry true and give it inverted, odd bits the reverse
module adder_fapair (
  input  [7:0] a,
  input  [7:0] b,
  input        ci,
  output [7:0] s,
  output       co
);

  wire c1_n, c2, c3_n, c4, c5_n, c6, c7_n;

  apsis_faeven_1 fa0 (.A(a[0]), .B(b[0]), .CI(ci), .S(s[0]), .CO_N(c1_n));
  apsis_faodd_1  fa1 (.A(a[1]), .B(b[1]), .CI_N(c1_n), .S(s[1]), .CO(c2));
  apsis_faeven_1 fa2 (.A(a[2]), .B(b[2]), .CI(c2), .S(s[2]), .CO_N(c3_n));
  apsis_faodd_1  fa3 (.A(a[3]), .B(b[3]), .CI_N(c3_n), .S(s[3]), .CO(c4));
  apsis_faeven_1 fa4 (.A(a[4]), .B(b[4]), .CI(c4), .S(s[4]), .CO_N(c5_n));
  apsis_faodd_1  fa5 (.A(a[5]), .B(b[5]), .CI_N(c5_n), .S(s[5]), .CO(c6));
  apsis_faeven_1 fa6 (.A(a[6]), .B(b[6]), .CI(c6), .S(s[6]), .CO_N(c7_n));
  apsis_faodd_1  fa7 (.A(a[7]), .B(b[7]), .CI_N(c7_n), .S(s[7]), .CO(co));

endmodule

// one bit of the kit composition: P = A ^ B, S = P ^ CI, CO = !(!(A & B) & !(P & CI))
module kit_fa (
  input  A,
  input  B,
  input  CI,
  output S,
  output CO
);

  wire p, g_n, t_n;

  sg13g2_xor2_1  xp (.A(A), .B(B), .X(p));
  sg13g2_xor2_1  xs (.A(p), .B(CI), .X(S));
  sg13g2_nand2_1 ng (.A(A), .B(B), .Y(g_n));
  sg13g2_nand2_1 nt (.A(p), .B(CI), .Y(t_n));
  sg13g2_nand2_1 nc (.A(g_n), .B(t_n), .Y(CO));

endmodule

module adder_kit (
  input  [7:0] a,
  input  [7:0] b,
  input        ci,
  output [7:0] s,
  output       co
);

  wire c1, c2, c3, c4, c5, c6, c7;

  kit_fa fa0 (.A(a[0]), .B(b[0]), .CI(ci), .S(s[0]), .CO(c1));
  kit_fa fa1 (.A(a[1]), .B(b[1]), .CI(c1), .S(s[1]), .CO(c2));
  kit_fa fa2 (.A(a[2]), .B(b[2]), .CI(c2), .S(s[2]), .CO(c3));
  kit_fa fa3 (.A(a[3]), .B(b[3]), .CI(c3), .S(s[3]), .CO(c4));
  kit_fa fa4 (.A(a[4]), .B(b[4]), .CI(c4), .S(s[4]), .CO(c5));
  kit_fa fa5 (.A(a[5]), .B(b[5]), .CI(c5), .S(s[5]), .CO(c6));
  kit_fa fa6 (.A(a[6]), .B(b[6]), .CI(c6), .S(s[6]), .CO(c7));
  kit_fa fa7 (.A(a[7]), .B(b[7]), .CI(c7), .S(s[7]), .CO(co));

endmodule

module adder_synth (
  input  [7:0] a,
  input  [7:0] b,
  input        ci,
  output [7:0] s,
  output       co
);

  assign {co, s} = a + b + ci;

endmodule
