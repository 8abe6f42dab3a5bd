// full adders of the library against A + B + CI on all eight input codes
`timescale 1ns/1ps
module adders_tb;

	reg a, b, ci;
	wire fa28_s, fa28_co;
	wire famir_s, famir_co;
	wire fatg_s, fatg_co;
	integer code;
	integer passed;
	integer failed;

	apsis_fa28_1 fa28 (.A(a), .B(b), .CI(ci), .S(fa28_s), .CO(fa28_co));
	apsis_famir_1 famir (.A(a), .B(b), .CI(ci), .S(famir_s), .CO(famir_co));
	apsis_fatg_1 fatg (.A(a), .B(b), .CI(ci), .S(fatg_s), .CO(fatg_co));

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

	initial begin
		passed = 0;
		failed = 0;
		for (code = 0; code < 8; code = code + 1) begin
			{a, b, ci} = code[2:0];
			#1;
			check("apsis_fa28_1", fa28_s, fa28_co);
			check("apsis_famir_1", famir_s, famir_co);
			check("apsis_fatg_1", fatg_s, fatg_co);
		end
		$display("adders_tb: %0d passed, %0d failed", passed, failed);
		$finish;
	end

endmodule
