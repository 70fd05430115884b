// ------------------------------------------------------------------------
// sehlat_1.v  SEH latch, transparent while GATE is high
// ------------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine

module sehlat_1 (D, GATE, Q);

	input D, GATE;
	output Q;

	// Function
	reg int_state_L;

	// An unknown GATE keeps the stored bit only where D agrees with it,
	// as the kit's latch primitive does.
	always @(D or GATE)
		case (GATE)
			1'b1:    int_state_L = D;
			1'b0:    ;
			default: if (int_state_L !== D) int_state_L = 1'bx;
		endcase

	buf (Q, int_state_L);

endmodule
`endcelldefine
