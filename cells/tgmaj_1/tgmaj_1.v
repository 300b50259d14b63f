// gatelabs__tgmaj_1: transmission-gate carry, COUT = A.HN + CIN.H, i.e. COUT = H ? CIN : A.
// HN must be the complement of H (H = A xor B in the full adder, so A.HN = A.B).
// The output is full swing but unbuffered: it is driven through the TGs by A or CIN.
// The assign is expression (4) of "Hybrid-CMOS full adder (DCVSL XOR-XNOR, CPL sum, TG carry)", section 3 (Proposed full adder); with H = HN the layout
// shorts A to CIN.
`timescale 1ns / 1ps
`celldefine
module gatelabs__tgmaj_1 (COUT, A, CIN, H, HN);
  output COUT;
  input A, CIN, H, HN;
  assign COUT = (A & HN) | (CIN & H);
  specify
    (A => COUT) = (0.0, 0.0);
    (CIN => COUT) = (0.0, 0.0);
    (H => COUT) = (0.0, 0.0);
    (HN => COUT) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
