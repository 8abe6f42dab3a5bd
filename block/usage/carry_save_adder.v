// a 30-bit carry-save adder on registered operands: thirty apsis_fa28_1 side
// by side reduce three words to a sum and a carry word, which leave on the
// ports; nothing is marked, so the flow's repair sees every adder cell

module carry_save_adder (
  input         clk,
  input         rst_n,
  input  [29:0] x,
  input  [29:0] y,
  input  [29:0] z,
  output [29:0] s,
  output [29:0] c
);

  reg  [29:0] x_reg, y_reg, z_reg;

  // input registers
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      x_reg <= 30'b0;
      y_reg <= 30'b0;
      z_reg <= 30'b0;
    end else begin
      x_reg <= x;
      y_reg <= y;
      z_reg <= z;
    end
  end

  // one full adder per bit
  genvar i;
  generate
    for (i = 0; i < 30; i = i + 1) begin : bit_
      apsis_fa28_1 adder (
        .A(x_reg[i]), .B(y_reg[i]), .CI(z_reg[i]),
        .S(s[i]), .CO(c[i])
      );
    end
  endgenerate

endmodule
