// gatelabs__tg_1: transmission gate. Y follows A while EN=1 and EN_B=0, else Y floats.
// EN_B must be the complement of EN; the other two states are not used.
`timescale 1ns / 1ps
`celldefine
module gatelabs__tg_1 (Y, A, EN, EN_B);
  output Y;
  input A, EN, EN_B;
  assign Y = (EN & ~EN_B) ? A : 1'bz;
  specify
    (A => Y) = (0.0, 0.0);
    (EN => Y) = (0.0, 0.0);
    (EN_B => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
