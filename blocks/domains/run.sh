#!/usr/bin/env bash
# domains block: every M3 (double-height) cell among kit cells, a VDDL strap on met2 with its own
# block pin, placed and routed by ORFS (sky130hd), merged GDS signed off (flow.py says how).
#   blocks/domains/run.sh          (make domains, make test) the block with every M3 cell, then its
#                                  copy with the VDDL strap shorted to VPWR, which LVS must reject
#   blocks/domains/run.sh damaged-lef  the same block with lsup_1's X pin moved off its shape in the LEF
#                                  ORFS reads: sign-off must reject it (not in make test: a second ORFS run)
#   blocks/domains/run.sh all      the block alone, no damaged copy
# Extra arguments go to flow.py (e.g. --nproc 4). Last line: RESULT: PASS|FAIL; exit 0 on PASS.
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
repo="$(cd "$here/../.." && pwd)"
py="$repo/.venv/bin/python"
[ -x "$py" ] || py=python3
mode="${1:-test}"; shift || true
case "$mode" in
  test) exec "$py" "$here/flow.py" --tag test --damage vddl-short "$@" ;;
  damaged-lef) exec "$py" "$here/flow.py" --tag damaged-lef --damage lef-pin:lsup_1:X "$@" ;;
  all)  exec "$py" "$here/flow.py" --tag all "$@" ;;
  *) echo "usage: $0 [test|damaged-lef|all] [flow.py args]" >&2; exit 2 ;;
esac
