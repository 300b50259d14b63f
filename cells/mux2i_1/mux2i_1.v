// gatelabs__mux2i_1: 2:1 mux with inverted output, Y = !(S ? A1 : A0).
// Transmission-gate mux into an internal node, then an inverter; S is inverted inside.
`timescale 1ns / 1ps
`celldefine
module gatelabs__mux2i_1 (Y, A0, A1, S);
  output Y;
  input A0, A1, S;
  assign Y = !(S ? A1 : A0);
  specify
    (A0 => Y) = (0.0, 0.0);
    (A1 => Y) = (0.0, 0.0);
    (S => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
