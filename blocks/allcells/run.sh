#!/usr/bin/env bash
# allcells block: place & route every row cell of our library through ORFS (sky130hd), then sign-off
# of the merged GDS (Magic DRC, KLayout kit deck, Magic extraction + netgen LVS, OpenSTA).
#   blocks/allcells/run.sh                 our cells (cells.txt); OpenSTA's report compared with the
#                                          committed blocks/allcells/timing.rpt
#   blocks/allcells/run.sh refresh         the same, the report copied over timing.rpt if the run passes
#                                          (make blocks-refresh)
#   blocks/allcells/run.sh damaged         our cells, one LEF pin moved off its shape: must be rejected
#   blocks/allcells/run.sh abutted         each cell twice, abutting each other directly in two fixed
#                                          rows (the second flipped), kit taps only at the ends; the list
#                                          runs in groups of 5 overlapping by one cell, since a row of all
#                                          of them outgrows the kit's tap distance (LU.3, 15 um)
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
  real|refresh)
    exec "$py" "$here/flow.py" --cells "$here/cells.txt" --root "$repo" --tag real \
      --timing-report "$here/timing.rpt" $([ "$mode" = refresh ] && echo --refresh) "$@" ;;
  damaged)
    first="$(grep -v '^\s*#' "$here/cells.txt" | awk 'NF{print $1; exit}')"
    exec "$py" "$here/flow.py" --cells "$here/cells.txt" --root "$repo" --tag real-damaged \
      --damage "$first" "$@" ;;
  abutted)
    groups="$repo/build/blocks/allcells/abut_groups"
    rm -rf "$groups"; mkdir -p "$groups"
    mapfile -t cells < <(grep -v '^\s*#' "$here/cells.txt" | awk 'NF{print $1}')
    status=0; k=0
    for ((start = 0; start < ${#cells[@]} - 1; start += 4)); do
      printf '%s\n' "${cells[@]:start:5}" > "$groups/group$k.txt"
      "$py" "$here/flow.py" --cells "$groups/group$k.txt" --root "$repo" --tag "abutted$k" --abut "$@" || status=1
      k=$((k + 1))
    done
    echo "RESULT: $([ $status = 0 ] && echo PASS || echo FAIL) (abutted groups: $k)"
    exit $status ;;
  abutted-damaged)
    mkdir -p "$repo/build/blocks/allcells"
    grep -v '^\s*#' "$here/cells.txt" | awk 'NF{print $1}' | head -5 > "$repo/build/blocks/allcells/abut_damaged.txt"
    grep -qx mux2i_1 "$repo/build/blocks/allcells/abut_damaged.txt" || { echo "mux2i_1 is not among the first 5 cells of cells.txt" >&2; exit 2; }
    exec "$py" "$here/flow.py" --cells "$repo/build/blocks/allcells/abut_damaged.txt" --root "$repo" --tag abutted-damaged --abut \
      --damage-npc mux2i_1 "$@" ;;
  *) echo "usage: $0 [real|refresh|damaged|abutted|abutted-damaged] [flow.py args]" >&2; exit 2 ;;
esac
