// gatelabs__lsiso_1: level up-shifter with isolation clamp, X = A & !SLEEP (A in the
// VDDL domain; SLEEP and X in the VPWR domain).
`timescale 1ns / 1ps
`celldefine
module gatelabs__lsiso_1 (X, A, SLEEP);
  output X;
  input A, SLEEP;
  assign X = A & !SLEEP;
  specify
    (A => X) = (0.0, 0.0);
    (SLEEP => X) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
