// gatelabs__lsup_2: level up-shifter with twice the output drive, X = A (A in the VDDL domain, X in the VPWR domain).
`timescale 1ns / 1ps
`celldefine
module gatelabs__lsup_2 (X, A);
  output X;
  input A;
  buf (X, A);
  specify
    (A => X) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
