// ----------------------------------------------------------------------
// glean_tiehl.v    Behaviour of the tie-high and tie-low cell
// ----------------------------------------------------------------------
`timescale 1ns/10ps
`celldefine
module glean_tiehl (H, L);
  output H;
  output L;

  assign H = 1'b1;
  assign L = 1'b0;
endmodule
`endcelldefine
