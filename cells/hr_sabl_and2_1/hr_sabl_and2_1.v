// ============================================================================
// hr_sabl_and2_1.v    SABL dual-rail AND2/NAND2, drive 1
// ============================================================================

`timescale 1ns/1ps
`celldefine
module hr_sabl_and2_1 (Y, Y_N, A, A_N, B, B_N, CLK);

	output Y, Y_N;
	input  A, A_N, B, B_N, CLK;

	// Function
	wire a_n_and_b, nand_decided;
	and (Y,            CLK, A, B);
	and (a_n_and_b,    A_N, B);
	or  (nand_decided, B_N, a_n_and_b);
	and (Y_N,          CLK, nand_decided);

	// Path delays
	`include "hr_sabl_and2_1_specify.vh"

endmodule
`endcelldefine
