// gatelabs__isohi_1: isolation cell clamping high, X = A | SLEEP.
`timescale 1ns / 1ps
`celldefine
module gatelabs__isohi_1 (X, A, SLEEP);
  output X;
  input A, SLEEP;
  assign X = A | SLEEP;
  specify
    (A => X) = (0.0, 0.0);
    (SLEEP => X) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
