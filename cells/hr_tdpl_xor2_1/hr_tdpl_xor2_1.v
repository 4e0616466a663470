// ============================================================================
// hr_tdpl_xor2_1.v    TDPL dual-rail XOR2/XNOR2, drive 1
// ============================================================================

`timescale 1ns/1ps
`celldefine
module hr_tdpl_xor2_1 (Y, Y_N, A, A_N, B, B_N, CHARGE_N, EVAL, DISCHARGE);

	output Y, Y_N;
	input  A, A_N, B, B_N, CHARGE_N, EVAL, DISCHARGE;

	// Function
	wire a_and_b_n, a_n_and_b, a_and_b, a_n_and_b_n;
	wire xor_decided, xnor_decided, evaluated_y, evaluated_y_n;
	and (a_and_b_n,     A, B_N);
	and (a_n_and_b,     A_N, B);
	and (a_and_b,       A, B);
	and (a_n_and_b_n,   A_N, B_N);
	or  (xor_decided,   a_and_b_n, a_n_and_b);
	or  (xnor_decided,  a_and_b, a_n_and_b_n);
	and (evaluated_y,   CHARGE_N, EVAL, xor_decided);
	and (evaluated_y_n, CHARGE_N, EVAL, xnor_decided);
	or  (Y,   DISCHARGE, evaluated_y);
	or  (Y_N, DISCHARGE, evaluated_y_n);

	// Path delays
	`include "hr_tdpl_xor2_1_specify.vh"

endmodule
`endcelldefine
