#!/usr/bin/env bash
# allcells block: place & route every row cell of our library through ORFS (sky130hd), then sign-off
# of the merged GDS (Magic DRC, KLayout kit deck, Magic extraction + netgen LVS, OpenSTA).
#   blocks/allcells/run.sh                 our cells (cells.txt); OpenSTA's report compared with the
#                                          committed blocks/allcells/timing.rpt
#   blocks/allcells/run.sh refresh         the same, the report copied over timing.rpt if the run passes
#                                          (make blocks-refresh)
#   blocks/allcells/run.sh abutted         each cell twice, abutting each other directly, kit taps only at
#                                          the ends of each row: the list in groups of 5 overlapping by one
#                                          cell (a row of all of them outgrows the kit's tap distance, LU.3,
#                                          15 um), each group its own two fixed rows (the second flipped),
#                                          the pairs one above the other in one block: one ORFS run and one
#                                          sign-off for every group; the row checks name the group
# Each mode judges the cells as they are. The planted faults that show its checks bite run on copies
# (tests/faults/run.py, tests/faults/faults.toml); the moved-cell fault's run reads the abutted
# mode's work folder (build/blocks/allcells/abutted) and judges its DEF with flow.py --judge-def.
# Extra arguments go to flow.py (e.g. --nproc 4). Last line: RESULT: PASS|FAIL; exit 0 on PASS.
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
repo="$(cd "$here/../.." && pwd)"
py="$repo/.venv/bin/python"
[ -x "$py" ] || py=python3
mode="${1:-real}"; shift || true
case "$mode" in
  real|refresh)
    exec "$py" "$here/flow.py" --cells "$here/cells.txt" --root "$repo" --tag real \
      --timing-report "$here/timing.rpt" $([ "$mode" = refresh ] && echo --refresh) "$@" ;;
  abutted)
    exec "$py" "$here/flow.py" --cells "$here/cells.txt" --root "$repo" --tag abutted --abut "$@" ;;
  *) echo "usage: $0 [real|refresh|abutted] [flow.py args]" >&2; exit 2 ;;
esac
