// gatelabs__lsdn_1: level down-shifter, X = A (A in the VPWR domain, X in the VDDL domain).
`timescale 1ns / 1ps
`celldefine
module gatelabs__lsdn_1 (X, A);
  output X;
  input A;
  buf (X, A);
  specify
    (A => X) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
