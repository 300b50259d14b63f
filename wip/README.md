# Cells withdrawn from the library until they work at every corner

None at present. fa16_1 (issue 12) was kept here until SUM's rise met the window at
ss -40 C; with the H inverter's pfet in two fingers it characterizes at all nine corners
and is back in `cells/fa16_1`, `labs/fa16_1` and `tests/cases/fa16_1`
(docs/m2_cells.md, "fa16_1 at ss -40 C"). A withdrawn cell keeps its sources, lab and
grader cases here, and returns by moving the three folders back and running `make temps`.
