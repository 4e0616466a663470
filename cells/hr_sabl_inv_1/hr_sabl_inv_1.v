// ============================================================================
// hr_sabl_inv_1.v    SABL dual-rail inverter, drive 1
// ============================================================================

`timescale 1ns/10ps
`celldefine
module hr_sabl_inv_1 (Y, Y_N, A, A_N, CHARGE_N, EVAL);

	output Y, Y_N;
	input  A, A_N, CHARGE_N, EVAL;

	// Function
	and (Y,   CHARGE_N, EVAL, A_N);
	and (Y_N, CHARGE_N, EVAL, A);

endmodule
`endcelldefine
