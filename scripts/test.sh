#!/usr/bin/env bash
# The project's test command (README, .ci/run): unit and property tests, then the
# tool-driven integration tests (sign-off, damaged copies, grader cases, views), then the
# OpenROAD block. Every stage prints its wall time so slow stages show up in CI logs.
set -euo pipefail
cd "$(dirname "$0")/.."
stage() {
  local name=$1; shift
  local start=$SECONDS
  echo "=== stage: $name"
  "$@"
  echo "=== stage: $name took $((SECONDS - start)) s"
}
stage "build" cargo build --release --all-targets --quiet
stage "unit and property tests" cargo test --release --lib
stage "integration tests (tools)" cargo test --release --test integration
stage "build every cell, merge the Liberty files" make --no-print-directory cells libs
stage "allcells block (OpenROAD, DRC, LVS, STA)" bash blocks/allcells/run.sh real
stage "allcells block with a damaged LEF (must be rejected)" bash blocks/allcells/run.sh damaged
stage "allcells block, our cells abutting each other" bash blocks/allcells/run.sh abutted
stage "allcells block abutting, one NPC band moved (must be rejected)" bash blocks/allcells/run.sh abutted-damaged
stage "4-bit ripple-carry chains (OpenROAD, sign-off, STA, post-route ngspice)" bash blocks/chains/run.sh test
stage "4-bit chains damaged: kit chain with swapped sums, fa28_1 chain with a moved LEF pin (must be rejected)" bash blocks/chains/run.sh damaged
stage "domains block (M3 cells, VDDL strap) and its VDDL-VPWR short (must be rejected)" bash blocks/domains/run.sh
