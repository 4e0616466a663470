// ============================================================================
// hr_sabl_inv_1.v    SABL dual-rail inverter, drive 1
// ============================================================================

`timescale 1ns/1ps
`celldefine
module hr_sabl_inv_1 (Y, Y_N, A, A_N, CLK);

	output Y, Y_N;
	input  A, A_N, CLK;

	// Function
	and (Y,   CLK, A_N);
	and (Y_N, CLK, A);

	// Path delays
	`include "hr_sabl_inv_1_specify.vh"

endmodule
`endcelldefine
