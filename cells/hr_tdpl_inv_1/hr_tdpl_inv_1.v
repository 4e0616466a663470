// ============================================================================
// hr_tdpl_inv_1.v    TDPL dual-rail inverter, drive 1
// ============================================================================

`timescale 1ns/1ps
`celldefine
module hr_tdpl_inv_1 (Y, Y_N, A, A_N, CHARGE_N, EVAL, DISCHARGE);

	output Y, Y_N;
	input  A, A_N, CHARGE_N, EVAL, DISCHARGE;

	// Function
	wire evaluated_y, evaluated_y_n;
	and (evaluated_y,   CHARGE_N, EVAL, A_N);
	and (evaluated_y_n, CHARGE_N, EVAL, A);
	or  (Y,   DISCHARGE, evaluated_y);
	or  (Y_N, DISCHARGE, evaluated_y_n);

	// Path delays
	`include "hr_tdpl_inv_1_specify.vh"

endmodule
`endcelldefine
