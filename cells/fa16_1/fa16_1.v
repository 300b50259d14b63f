// gatelabs__fa16_1: hybrid full adder, SUM = A xor B xor CIN, COUT = majority(A, B, CIN). 18 devices: the 16-transistor DCVSL-CPL-TG adder drawn in 15, plus an nfet stack A.B that pulls H low at A = B = 1, where HN first rises only to VDD - Vtn (without it the output did not switch inside the characterizer's window at ss -40 C and ss 27 C), plus a second finger of the H inverter's pfet (SUM's rise at ss -40 C).
`timescale 1ns / 1ps
`celldefine
module gatelabs__fa16_1 (SUM, COUT, A, B, CIN);
  output SUM, COUT;
  input A, B, CIN;
  assign SUM = A ^ B ^ CIN;
  assign COUT = (A & B) | (CIN & (A ^ B));
  specify
    (A => SUM) = (0.0, 0.0);
    (B => SUM) = (0.0, 0.0);
    (CIN => SUM) = (0.0, 0.0);
    (A => COUT) = (0.0, 0.0);
    (B => COUT) = (0.0, 0.0);
    (CIN => COUT) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
