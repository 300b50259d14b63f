# Cells withdrawn from the library until they work at every corner

- `fa16_1/` (issue 12): the DCVSL-CPL-TG hybrid full adder, now 17 devices in 16 sites.
  The first cold-corner failure (A->COUT, A->SUM not switching at ss -40 C / ss 27 C: H fell
  too slowly from HN's VDD - Vtn) is fixed as in xnx8_1 and ha_1, by an nfet stack A.B
  pulling H low; with it the cell signs off (Magic drc(full), kit deck, abutment check, LVS
  unique), its lab's grader cases (moved to the new layout) grade as their manifest says,
  and it characterizes at eight of the nine corners, ss 27 C included. ss -40 C still fails
  at A->SUM rise with 181 fF: SUM then rises through two 0.64 um hvt pfets in series and
  reaches 80 % 16.8 ns after the edge, beyond the 13.9 ns window. Two 0.80 um pfets would
  make 12.8 ns but did not route; two fingers (7.6 ns) need a new placement
  (docs/m2_cells.md, "fa16_1 at ss -40 C"). Sources (`.sym`, `.route`, `.cdl`, `.v`, LEF and
  datasheet of this 17-device version), its lab (`lab/`) and grader cases (`cases/`) are
  kept here; to bring it back, make SUM's rise fast enough at ss -40 C, move the three
  folders back to `cells/fa16_1`, `labs/fa16_1` and `tests/cases/fa16_1`, and run `make temps`.
