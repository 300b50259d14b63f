// gatelabs__ha_1: half adder, SUM = A xor B, COUT = A.B.
`timescale 1ns / 1ps
`celldefine
module gatelabs__ha_1 (SUM, COUT, A, B);
  output SUM, COUT;
  input A, B;
  assign SUM = A ^ B;
  assign COUT = A & B;
  specify
    (A => SUM) = (0.0, 0.0);
    (B => SUM) = (0.0, 0.0);
    (A => COUT) = (0.0, 0.0);
    (B => COUT) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
