// ============================================================================
// hr_tdpl_and2_1.v    TDPL dual-rail AND2/NAND2, drive 1
// ============================================================================

`timescale 1ns/1ps
`celldefine
module hr_tdpl_and2_1 (Y, Y_N, A, A_N, B, B_N, CHARGE_N, EVAL, DISCHARGE);

	output Y, Y_N;
	input  A, A_N, B, B_N, CHARGE_N, EVAL, DISCHARGE;

	// Function
	// The NAND side fires on A_N only once B has arrived, as the fully
	// connected network does.
	wire evaluated_y, evaluated_y_n, a_n_and_b, nand_decided;
	and (evaluated_y,   CHARGE_N, EVAL, A, B);
	and (a_n_and_b,     A_N, B);
	or  (nand_decided,  B_N, a_n_and_b);
	and (evaluated_y_n, CHARGE_N, EVAL, nand_decided);
	or  (Y,   DISCHARGE, evaluated_y);
	or  (Y_N, DISCHARGE, evaluated_y_n);

	// Path delays
	`include "hr_tdpl_and2_1_specify.vh"

endmodule
`endcelldefine
