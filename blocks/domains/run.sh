#!/usr/bin/env bash
# domains block: every M3 (double-height) cell among kit cells, a VDDL strap on met2 with its own
# block pin, placed and routed by ORFS (sky130hd), merged GDS signed off (flow.py says how).
#   blocks/domains/run.sh [test]   (make domains, make test) the block with every M3 cell, in
#                                  build/blocks/domains/test; the planted faults of the domains
#                                  (tests/faults/faults.toml) judge copies of this finished run
# Extra arguments go to flow.py (e.g. --nproc 4). Last line: RESULT: PASS|FAIL; exit 0 on PASS.
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
repo="$(cd "$here/../.." && pwd)"
py="$repo/.venv/bin/python"
[ -x "$py" ] || py=python3
mode="${1:-test}"; shift || true
case "$mode" in
  test) exec "$py" "$here/flow.py" --tag test "$@" ;;
  *) echo "usage: $0 [test] [flow.py args]" >&2; exit 2 ;;
esac
