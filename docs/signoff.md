# Sign-off of every cell

Output of `make check` (`gatelabs signoff cells/*`) on 2026-12-16, Magic 8.3.629, KLayout 0.30, netgen 1.5.321:

```
cplsum_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: closest of 46 same-size kit cells is sky130_fd_sc_hd__a31o_1 (7.247 um2 XOR)
  stage times                  DRC between taps 4.6s, DRC abutment array 4.4s, extract+LVS 0.4s, XOR 0.3s
mux2i_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: closest of 43 same-size kit cells is sky130_ef_sc_hd__fill_8 (8.713 um2 XOR)
  stage times                  DRC between taps 4.7s, DRC abutment array 4.6s, extract+LVS 0.4s, XOR 0.2s
tg_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: closest of 16 same-size kit cells is sky130_fd_sc_hd__fill_4 (2.782 um2 XOR)
  stage times                  DRC between taps 4.6s, DRC abutment array 4.4s, extract+LVS 0.4s, XOR 0.2s
tgmaj_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: closest of 19 same-size kit cells is sky130_fd_sc_hd__or2_0 (4.792 um2 XOR)
  stage times                  DRC between taps 4.7s, DRC abutment array 4.3s, extract+LVS 0.4s, XOR 0.2s
xnx2_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: closest of 12 same-size kit cells is sky130_fd_sc_hd__a22o_4 (20.806 um2 XOR)
  stage times                  DRC between taps 4.6s, DRC abutment array 4.6s, extract+LVS 0.4s, XOR 0.2s
sign-off: all 5 cells pass
```
