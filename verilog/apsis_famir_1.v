`timescale 1ns/10ps
`celldefine
module apsis_famir_1 (A, B, CI, S, CO);

	input A, B, CI;
	output S, CO;

	assign S = A ^ B ^ CI;
	assign CO = (A & B) | (A & CI) | (B & CI);

endmodule
`endcelldefine
