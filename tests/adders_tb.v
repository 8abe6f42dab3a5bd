// full adders of the library against A + B + CI on all eight input codes, the XOR2 and half adder on all four, the inverted-carry pair as an 8-bit chain, and the Manchester section in precharge and evaluation
`timescale 1ns/1ps
module adders_tb;

	reg a, b, ci, ci_n;
	wire fa28_s, fa28_co;
	wire famir_s, famir_co;
	wire fatg_s, fatg_co;
	wire faeven_s, faeven_co_n;
	wire faodd_s, faodd_co;
	wire xor2tg_x;
	wire ha_s, ha_co;
	reg [7:0] word_a, word_b;
	reg word_ci;
	wire [7:0] chain_s;
	wire [8:0] ripple;
	reg clk;
	reg [3:0] mcc_p, mcc_g;
	reg mcc_ci;
	wire [3:0] mcc_co;
	integer code;
	integer passed;
	integer failed;

	apsis_fa28_1 fa28 (.A(a), .B(b), .CI(ci), .S(fa28_s), .CO(fa28_co));
	apsis_famir_1 famir (.A(a), .B(b), .CI(ci), .S(famir_s), .CO(famir_co));
	apsis_fatg_1 fatg (.A(a), .B(b), .CI(ci), .S(fatg_s), .CO(fatg_co));
	apsis_faeven_1 faeven (.A(a), .B(b), .CI(ci), .S(faeven_s), .CO_N(faeven_co_n));
	apsis_faodd_1 faodd (.A(a), .B(b), .CI_N(ci_n), .S(faodd_s), .CO(faodd_co));
	apsis_xor2tg_1 xor2tg (.A(a), .B(b), .X(xor2tg_x));
	apsis_ha_1 ha (.A(a), .B(b), .S(ha_s), .CO(ha_co));
	apsis_mcc4_1 mcc (.CLK(clk), .CI(mcc_ci), .P0(mcc_p[0]), .P1(mcc_p[1]), .P2(mcc_p[2]), .P3(mcc_p[3]),
		.G0(mcc_g[0]), .G1(mcc_g[1]), .G2(mcc_g[2]), .G3(mcc_g[3]),
		.CO0(mcc_co[0]), .CO1(mcc_co[1]), .CO2(mcc_co[2]), .CO3(mcc_co[3]));

	// even-odd chain
	// The carry into an even bit is true and the carry into an odd bit is inverted, so ripple[8] leaves bit 7 true.
	assign ripple[0] = word_ci;

	genvar position;
	generate
		for (position = 0; position < 8; position = position + 2) begin : pair
			apsis_faeven_1 even (.A(word_a[position]), .B(word_b[position]), .CI(ripple[position]),
				.S(chain_s[position]), .CO_N(ripple[position + 1]));
			apsis_faodd_1 odd (.A(word_a[position + 1]), .B(word_b[position + 1]), .CI_N(ripple[position + 1]),
				.S(chain_s[position + 1]), .CO(ripple[position + 2]));
		end
	endgenerate

	task check(input [8*16-1:0] name, input s, input co);
		reg [1:0] sum;
		begin
			sum = a + b + ci;
			if ({co, s} === sum) begin
				passed = passed + 1;
			end else begin
				failed = failed + 1;
				$display("%0s: A=%b B=%b CI=%b gives CO=%b S=%b, A + B + CI = %0d",
					name, a, b, ci, co, s, sum);
			end
		end
	endtask

	task check_two(input [8*16-1:0] name, input [1:0] got, input [1:0] expected);
		begin
			if (got === expected) begin
				passed = passed + 1;
			end else begin
				failed = failed + 1;
				$display("%0s: A=%b B=%b gives %b, expected %b", name, a, b, got, expected);
			end
		end
	endtask

	task check_chain(input [7:0] addend_a, input [7:0] addend_b, input carry_in);
		reg [8:0] sum;
		begin
			word_a = addend_a;
			word_b = addend_b;
			word_ci = carry_in;
			// 10 ns covers eight cells of specify delay when the models are compiled with -gspecify
			#10;
			sum = word_a + word_b + word_ci;
			if ({ripple[8], chain_s} === sum) begin
				passed = passed + 1;
			end else begin
				failed = failed + 1;
				$display("even-odd chain: A=%b B=%b CI=%b gives CO=%b S=%b, A + B + CI = %0d",
					word_a, word_b, word_ci, ripple[8], chain_s, sum);
			end
		end
	endtask

	// one cycle of the section: P, G and CI settle while CLK is high, where
	// every CO must be low, and CO_k = G_k | P_k C_k-1 after CLK falls
	task check_mcc(input [8:0] inputs);
		reg [3:0] carries;
		reg carry;
		integer bit;
		begin
			clk = 1'b1;
			{mcc_ci, mcc_p, mcc_g} = inputs;
			#2;
			if (mcc_co === 4'b0000) begin
				passed = passed + 1;
			end else begin
				failed = failed + 1;
				$display("apsis_mcc4_1 in precharge: CI=%b P=%b G=%b gives CO=%b, expected 0000", mcc_ci, mcc_p, mcc_g, mcc_co);
			end
			carry = mcc_ci;
			for (bit = 0; bit < 4; bit = bit + 1) begin
				carry = mcc_g[bit] | (mcc_p[bit] & carry);
				carries[bit] = carry;
			end
			clk = 1'b0;
			#2;
			if (mcc_co === carries) begin
				passed = passed + 1;
			end else begin
				failed = failed + 1;
				$display("apsis_mcc4_1 in evaluation: CI=%b P=%b G=%b gives CO=%b, expected %b", mcc_ci, mcc_p, mcc_g, mcc_co, carries);
			end
		end
	endtask

	initial begin
		passed = 0;
		failed = 0;

		// single cells
		for (code = 0; code < 8; code = code + 1) begin
			{a, b, ci} = code[2:0];
			ci_n = !ci;
			#1;
			check("apsis_fa28_1", fa28_s, fa28_co);
			check("apsis_famir_1", famir_s, famir_co);
			check("apsis_fatg_1", fatg_s, fatg_co);
			// the even cell gives the carry of Eq. 7.1 inverted, and the odd cell
			// adds the inverted carry CI_N (Digital Integrated Circuits, Section
			// 7.3.1, Eq. 7.5)
			check("apsis_faeven_1", faeven_s, !faeven_co_n);
			check("apsis_faodd_1", faodd_s, faodd_co);
		end

		// two-input cells, CI low
		ci = 1'b0;
		ci_n = 1'b1;
		for (code = 0; code < 4; code = code + 1) begin
			{a, b} = code[1:0];
			#1;
			check_two("apsis_xor2tg_1", {1'b0, xor2tg_x}, {1'b0, a ^ b});
			check_two("apsis_ha_1", {ha_co, ha_s}, a + b);
		end

		// worst-case ripple (Digital Integrated Circuits, Section 7.3.1, Example 7.1) and its inverse
		check_chain(8'b00000001, 8'b01111111, 1'b0);
		check_chain(8'b11111110, 8'b10000000, 1'b1);

		// rails
		check_chain(8'h00, 8'h00, 1'b0);
		check_chain(8'hff, 8'hff, 1'b1);

		// other words
		check_chain(8'h55, 8'haa, 1'b0);
		check_chain(8'h55, 8'haa, 1'b1);
		check_chain(8'hff, 8'h01, 1'b0);
		check_chain(8'h80, 8'h80, 1'b0);
		check_chain(8'h0f, 8'hf1, 1'b1);
		check_chain(8'haa, 8'haa, 1'b0);
		check_chain(8'h55, 8'h55, 1'b1);

		// the Manchester section on every code of CI, P and G, in both phases
		for (code = 0; code < 512; code = code + 1) begin
			check_mcc(code[8:0]);
		end

		$display("adders_tb: %0d passed, %0d failed", passed, failed);
		$finish;
	end

endmodule
