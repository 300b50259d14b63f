// blocks/domains: every M3 cell among kit cells. Kit cells (VPWR domain) drive the shifters' and
// isolation cells' inputs and read their outputs; a_l is the one net in the VDDL domain (lsdn_1
// drives it, the three up-shifters read it). Supplies (VPWR, VGND, VDDL) are connected by the flow.
// Lines ending `// <cell>` belong to that cell: flow.py --without <cell> drops them.
module domains (
  out_iso,  // lsiso_1
  in_a, in_b, sleep, out_up, out_lo, out_hi);
  input in_a, in_b, sleep;
  output out_up, out_lo, out_hi;
  output out_iso;  // lsiso_1
  wire a_h, a_l, up1, up2, sleep_h, b_h, lo, hi;
  wire iso_up;  // lsiso_1

  sky130_fd_sc_hd__buf_1 u_drv_a (.A(in_a), .X(a_h));
  gatelabs__lsdn_1 u_lsdn (.A(a_h), .X(a_l));
  gatelabs__lsup_1 u_lsup1 (.A(a_l), .X(up1));
  gatelabs__lsup_2 u_lsup2 (.A(a_l), .X(up2));
  sky130_fd_sc_hd__buf_1 u_drv_s (.A(sleep), .X(sleep_h));
  gatelabs__lsiso_1 u_lsiso (.A(a_l), .SLEEP(sleep_h), .X(iso_up));  // lsiso_1
  sky130_fd_sc_hd__inv_1 u_drv_b (.A(in_b), .Y(b_h));
  gatelabs__isolo_1 u_isolo (.A(b_h), .SLEEP(sleep_h), .X(lo));
  gatelabs__isohi_1 u_isohi (.A(up1), .SLEEP(sleep_h), .X(hi));
  sky130_fd_sc_hd__nand2_1 u_rd_up (.A(up1), .B(up2), .Y(out_up));
  sky130_fd_sc_hd__buf_2 u_rd_iso (.A(iso_up), .X(out_iso));  // lsiso_1
  sky130_fd_sc_hd__inv_1 u_rd_lo (.A(lo), .Y(out_lo));
  sky130_fd_sc_hd__buf_1 u_rd_hi (.A(hi), .X(out_hi));
endmodule
