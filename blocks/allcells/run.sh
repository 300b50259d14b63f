#!/usr/bin/env bash
# allcells block: place & route every row cell of our library through ORFS (sky130hd), then sign-off
# of the merged GDS (Magic DRC, KLayout kit deck, Magic extraction + netgen LVS, OpenSTA).
#   blocks/allcells/run.sh                 our cells (cells.txt)
#   blocks/allcells/run.sh damaged         our cells, one LEF pin moved off its shape: must be rejected
#   blocks/allcells/run.sh abutted         each cell twice, abutting each other directly in two fixed
#                                          rows (the second flipped), kit taps only at the ends
#   blocks/allcells/run.sh abutted-damaged the same with mux2i_1's NPC band 0.2 um up (where it was before
#                                          the abutment rule): the kit deck must report npc.1
# Extra arguments go to flow.py (e.g. --damage tg_1:Y, --nproc 4). Last line: RESULT: PASS|FAIL; exit 0 on PASS.
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
repo="$(cd "$here/../.." && pwd)"
py="$repo/.venv/bin/python"
[ -x "$py" ] || py=python3
mode="${1:-real}"; shift || true
case "$mode" in
  real)
    exec "$py" "$here/flow.py" --cells "$here/cells.txt" --root "$repo" --tag real \
      --timing-report "$here/timing.rpt" "$@" ;;
  damaged)
    first="$(grep -v '^\s*#' "$here/cells.txt" | awk 'NF{print $1; exit}')"
    exec "$py" "$here/flow.py" --cells "$here/cells.txt" --root "$repo" --tag real-damaged \
      --damage "$first" "$@" ;;
  abutted)
    exec "$py" "$here/flow.py" --cells "$here/cells.txt" --root "$repo" --tag abutted --abut "$@" ;;
  abutted-damaged)
    exec "$py" "$here/flow.py" --cells "$here/cells.txt" --root "$repo" --tag abutted-damaged --abut \
      --damage-npc mux2i_1 "$@" ;;
  *) echo "usage: $0 [real|damaged|abutted|abutted-damaged] [flow.py args]" >&2; exit 2 ;;
esac
