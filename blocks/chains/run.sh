#!/usr/bin/env bash
# Ripple-carry chains (blocks/chains/chains.txt): ORFS place & route, sign-off, OpenSTA and
# post-route ngspice of each block.
#   blocks/chains/run.sh test       4-bit blocks (make test)
#   blocks/chains/run.sh all        every width (make chains)
#   blocks/chains/run.sh damaged    4-bit kit chain routed with S1/S2 swapped: must be rejected
# Extra arguments go to flow.py (e.g. --cell fa16_1, --damage lef). Last line: RESULT: PASS|FAIL.
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
repo="$(cd "$here/../.." && pwd)"
py="$repo/.venv/bin/python"
[ -x "$py" ] || py=python3
mode="${1:-test}"; shift || true
case "$mode" in
  test)    exec "$py" "$here/flow.py" --bits 4 "$@" ;;
  all)     exec "$py" "$here/flow.py" "$@" ;;
  damaged) exec "$py" "$here/flow.py" --bits 4 --cell sky130_fd_sc_hd__fa_1 --damage sum-swap "$@" ;;
  *) echo "usage: $0 [test|all|damaged] [flow.py args]" >&2; exit 2 ;;
esac
