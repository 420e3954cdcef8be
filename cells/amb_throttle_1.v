`timescale 1ns/10ps
`celldefine
module amb_throttle_1 (X, A, NBIAS, PBIAS);
	output X;
	input A;
	input NBIAS;
	input PBIAS;

	buf (X, A);
endmodule
`endcelldefine
