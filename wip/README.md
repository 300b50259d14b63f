# Cells withdrawn from the library until they work at every corner

- `fa16_1/` (issue 12): the 15-device DCVSL-CPL-TG hybrid full adder. It signs off (Magic
  drc(full), kit deck, abutment check, LVS unique) and passes its lab's grader cases at tt 27 C
  and ss 125 C, but characterization fails at ss -40 C and ss 27 C (A->COUT, A->SUM do not
  switch in the window; the same VDD - Vtn weakness xnx8_1 and ha_1 had, see docs/m2_cells.md),
  so it cannot have Liberty in all nine corners. Sources (`.sym`, `.route`, `.cdl`, `.v`, last
  LEF and datasheet), its lab (`lab/`) and grader cases (`cases/`) are kept here as they were;
  to bring it back, fix its H/HN module as xnx8_1 was fixed, move the three folders back to
  `cells/fa16_1`, `labs/fa16_1` and `tests/cases/fa16_1`, and run `make temps`.
