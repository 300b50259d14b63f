# DELIBERATE TEST BUG (a fixture of tests/faults/selftest.py, in no list of its own): a planted fault
# that changes nothing, so that the harness's verdict on a fault its check cannot see is shown.
# Breaks: nothing; the routed DEF is written back as it was read.
# Must be caught by: abutted rows, group 1 (it cannot be: tests/faults/run.py must report it NOT caught).
# Target: work/orfs/results/sky130hd/allcells/base/6_final.def
"""Run as `python selftest_noop.py <6_final.def>`: reads the file and writes it back unchanged."""
import sys

path = sys.argv[1]
text = open(path).read()
open(path, "w").write(text)
print(f"{path}: written back unchanged ({len(text)} bytes)")
