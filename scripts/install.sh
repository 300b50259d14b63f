#!/usr/bin/env bash
# Installs what gatelabs needs on a fresh machine: Debian packages that are missing,
# Debian's Rust 1.96 (scripts/toolchain.sh), the Python venv (klayout, gdstk) and the Rust
# build. The EDA tools themselves (magic, netgen, klayout, ngspice, openroad, sta, yosys,
# ORFS, the sky130A PDK) come with the machine image; this script checks they are there.
set -euo pipefail
cd "$(dirname "$0")/.."
need_apt=()
command -v iverilog >/dev/null || need_apt+=(iverilog)
command -v python3 >/dev/null || need_apt+=(python3 python3-venv)
command -v patch >/dev/null || need_apt+=(patch)  # tests/faults/run.py applies the planted faults
if [ ${#need_apt[@]} -gt 0 ]; then
  apt-get update -qq && apt-get install -y -qq "${need_apt[@]}"
fi
. scripts/toolchain.sh
missing=()
for tool in magic netgen klayout ngspice openroad sta yosys cargo; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "install: these tools are not on PATH and no package provides them here: ${missing[*]}" >&2
  exit 1
fi
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech" ] || { echo "install: PDK_ROOT has no sky130A" >&2; exit 1; }
if [ ! -x .venv/bin/python ]; then
  python3 -m venv .venv
fi
# The venv's packages download while the Rust build takes the cores.
.venv/bin/pip install -q -r requirements.txt &
pip_pid=$!
cargo build --release --quiet
wait "$pip_pid" || { echo "install: pip could not install requirements.txt" >&2; exit 1; }
echo "install: ok"
