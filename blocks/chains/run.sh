#!/usr/bin/env bash
# Ripple-carry chains (blocks/chains/chains.txt): every chain of one width routed side by side in one
# ORFS block (ripple<bits>_chains), signed off once, then OpenSTA and post-route ngspice per chain.
#   blocks/chains/run.sh test       the 4-bit block (make test)
#   blocks/chains/run.sh all        every width (make chains)
#   blocks/chains/run.sh refresh    every width, each passing chain's report copied over its committed
#                                   copy in blocks/chains/<chain>/, then the tables of docs/m2_chains.md
#                                   and the chain table in docs/m2.md (make blocks-refresh)
# Every chain's report is written under build/blocks/chains/<block>/<chain>/ and, except in refresh, compared
# with the committed copy. Extra arguments go to flow.py (e.g. --cell fa16_1, --nproc 1). Last line:
# RESULT: PASS|FAIL. This script plants no fault: the faults planted to prove this flow's checks are
# tests (tests/faults/faults.toml), run on copies by tests/faults/run.py.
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
  *) echo "usage: $0 [test|all|refresh] [flow.py args]" >&2; exit 2 ;;
esac
