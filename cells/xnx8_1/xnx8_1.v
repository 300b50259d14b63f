// gatelabs__xnx8_1: XOR-XNOR module, X = A xor B, XN = !(A xor B).
`timescale 1ns / 1ps
`celldefine
module gatelabs__xnx8_1 (X, XN, A, B);
  output X, XN;
  input A, B;
  assign X = A ^ B;
  assign XN = !(A ^ B);
  specify
    (A => X) = (0.0, 0.0);
    (B => X) = (0.0, 0.0);
    (A => XN) = (0.0, 0.0);
    (B => XN) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
