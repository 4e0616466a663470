// ============================================================================
// hr_sabl_xor2_1.v    SABL dual-rail XOR2/XNOR2, drive 1
// ============================================================================

`timescale 1ns/1ps
`celldefine
module hr_sabl_xor2_1 (Y, Y_N, A, A_N, B, B_N, CLK);

	output Y, Y_N;
	input  A, A_N, B, B_N, CLK;

	// Function
	wire a_and_b_n, a_n_and_b, a_and_b, a_n_and_b_n, xor_decided, xnor_decided;
	and (a_and_b_n,    A, B_N);
	and (a_n_and_b,    A_N, B);
	and (a_and_b,      A, B);
	and (a_n_and_b_n,  A_N, B_N);
	or  (xor_decided,  a_and_b_n, a_n_and_b);
	or  (xnor_decided, a_and_b, a_n_and_b_n);
	and (Y,            CLK, xor_decided);
	and (Y_N,          CLK, xnor_decided);

	// Path delays
	`include "hr_sabl_xor2_1_specify.vh"

endmodule
`endcelldefine
