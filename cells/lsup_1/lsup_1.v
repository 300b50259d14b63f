// gatelabs__lsup_1: level up-shifter, X = A (A in the VDDL domain, X in the VPWR domain).
`timescale 1ns / 1ps
`celldefine
module gatelabs__lsup_1 (X, A);
  output X;
  input A;
  buf (X, A);
  specify
    (A => X) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
