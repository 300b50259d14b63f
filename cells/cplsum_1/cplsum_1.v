// gatelabs__cplsum_1: CPL sum of the hybrid adder, S = H xor CIN.
// HN must be the complement of H; H and HN select CIN or !CIN through the pass nfets onto
// the internal node PN = !S.
`timescale 1ns / 1ps
`celldefine
module gatelabs__cplsum_1 (S, H, HN, CIN);
  output S;
  input H, HN, CIN;
  assign S = H ^ CIN;
  specify
    (H => S) = (0.0, 0.0);
    (HN => S) = (0.0, 0.0);
    (CIN => S) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
