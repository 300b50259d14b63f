#!/usr/bin/env bash
# Ripple-carry chains (blocks/chains/chains.txt): every chain of one width routed side by side in one
# ORFS block (ripple<bits>_chains), signed off once, then OpenSTA and post-route ngspice per chain.
#   blocks/chains/run.sh test       the 4-bit block (make test)
#   blocks/chains/run.sh all        every width (make chains)
#   blocks/chains/run.sh refresh    every width, each passing chain's report copied over its committed
#                                   copy in blocks/chains/<chain>/, then the tables of docs/m2_chains.md
#                                   and the chain table in docs/m2.md (make blocks-refresh)
#   blocks/chains/run.sh damaged    4-bit kit chain routed with S1/S2 swapped, and the 4-bit chain of
#                                   our first cell with its SUM LEF pin moved, side by side in one
#                                   block (ripple4_damaged): each must be rejected by its own check,
#                                   the first by its simulation (its part of LVS clean), the second by
#                                   the part of netgen's LVS report that names its nets
# Every chain's report is written under build/blocks/chains/<block>/<chain>/ and, except in refresh, compared
# with the committed copy. Extra arguments go to flow.py (e.g. --cell fa16_1, --nproc 1). Last line:
# RESULT: PASS|FAIL.
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
repo="$(cd "$here/../.." && pwd)"
py="$repo/.venv/bin/python"
[ -x "$py" ] || py=python3
mode="${1:-test}"; shift || true
case "$mode" in
  test)    exec "$py" "$here/flow.py" --bits 4 "$@" ;;
  all)     exec "$py" "$here/flow.py" "$@" ;;
  refresh) "$py" "$here/flow.py" --refresh "$@"
           exec "$py" "$here/table.py" --write "$repo/docs/m2_chains.md" --write "$repo/docs/m2.md" ;;
  damaged) # the first of our cells in the list: its 4-bit chain with the SUM LEF pin moved
           own="$(grep -v '^\s*#' "$here/chains.txt" | awk 'NF && $1 !~ /^sky130_fd_sc_hd__/ {print $1; exit}')"
           [ -n "$own" ] || { echo "RESULT: FAIL (no cell of ours in chains.txt for the LEF damage)"; exit 1; }
           kit=sky130_fd_sc_hd__fa_1
           exec "$py" "$here/flow.py" --bits 4 --cell "$kit" --damage "sum-swap:$kit" \
             --cell "$own" --damage "lef:$own" "$@" ;;
  *) echo "usage: $0 [test|all|refresh|damaged] [flow.py args]" >&2; exit 2 ;;
esac
