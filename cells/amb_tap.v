`timescale 1ns/10ps
`celldefine
module amb_tap ();
endmodule
`endcelldefine
