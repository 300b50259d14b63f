#!/usr/bin/env bash
# The project's test command (README, .ci/run): unit and property tests, then the
# tool-driven integration tests (sign-off, damaged copies, grader cases, views), then the
# OpenROAD block. Every stage prints its wall time, each integration test its own
# (scripts/test-times.sh) and the run its total, so slow stages and tests show up in CI logs
# (docs/bench/ci.md reads them).
set -euo pipefail
cd "$(dirname "$0")/.."
. scripts/toolchain.sh
# Every run ends by printing the goals not yet met, whether the stages passed or not.
print_unmet() {
  local rc=$?
  echo "=== all stages took $SECONDS s$([ "$rc" = 0 ] || echo " (exit $rc)")"
  echo "=== figures not yet met (docs/unmet.md)"
  cat docs/unmet.md
  exit $rc
}
trap print_unmet EXIT
stage() {
  local name=$1; shift
  local start=$SECONDS
  echo "=== stage: $name"
  "$@"
  echo "=== stage: $name took $((SECONDS - start)) s"
}
stage "build" cargo build --release --all-targets --quiet
stage "unit and property tests" cargo test --release --lib
stage "integration tests (tools)" bash scripts/test-times.sh --release --test integration
stage "build every cell, merge the Liberty files" make --no-print-directory cells libs
# The block flows are single-threaded for most of their run (ORFS stages, Magic, KLayout,
# netgen), so they run BLOCK_JOBS at a time (default 2, longest first); each one's log is
# printed whole when it ends, with its time and the phase's wall time at the end. Each flow runs
# in its own folder under build/blocks/ and compares its reports with the committed copies
# (`make blocks-refresh` rewrites those, never this script).
blocks() {
  local jobs=${BLOCK_JOBS:-2} logs=build/test-logs start=$SECONDS failed=()
  # Each flow's share of the cores this run may use (nproc follows taskset), at least one:
  # ORFS's NUM_CORES, KLayout's thr and the chains' side-by-side ngspice runs take it in turn, so
  # the BLOCK_JOBS flows together use no more threads than there are cores.
  local share=$(( $(nproc) / jobs ))
  [ "$share" -ge 1 ] || share=1
  rm -rf "$logs"; mkdir -p "$logs"
  local names=() cmds=() py=.venv/bin/python
  [ -x "$py" ] || py=python3
  add() { names+=("$1"); shift; cmds+=("$* --nproc $share"); }
  add "4-bit ripple-carry chains of every full-adder cell in one block (OpenROAD, sign-off, STA, post-route ngspice)" \
    bash blocks/chains/run.sh test
  add "allcells block, our cells abutting each other (every group of 5 in one block)" bash blocks/allcells/run.sh abutted
  add "domains block (M3 cells, VDDL strap)" bash blocks/domains/run.sh test
  add "planted faults: domains block with lsup_1's X LEF pin moved (netgen lvs must fail)" \
    "$py" tests/faults/run.py domains-lef
  add "allcells block (OpenROAD, DRC, LVS, STA)" bash blocks/allcells/run.sh real
  # The planted block faults (tests/faults/faults.toml): each run copies what its flow reads,
  # plants its faults in the copy and runs the ordinary flow on it; each fault's check must fail.
  add "planted faults: allcells block with tg_1's Y LEF pin moved (netgen lvs must fail)" \
    "$py" tests/faults/run.py allcells-lef
  add "planted faults: allcells abutted rows with mux2i_1's NPC band moved (klayout drc must report npc.1)" \
    "$py" tests/faults/run.py allcells-npc
  local i pids=() begun=() running=0 next=0 done_count=0
  report() {
    local k=$1 rc=$2
    echo "=== stage: ${names[$k]}"
    cat "$logs/$k.log"
    echo "=== stage: ${names[$k]} took $((SECONDS - begun[k])) s$([ "$rc" = 0 ] || echo " (FAILED, exit $rc)")"
    [ "$rc" = 0 ] || failed+=("${names[$k]}")
  }
  while [ $done_count -lt ${#names[@]} ]; do
    while [ $running -lt "$jobs" ] && [ $next -lt ${#names[@]} ]; do
      begun[next]=$SECONDS
      echo "--- started: ${names[$next]}"
      ( ${cmds[$next]} ) > "$logs/$next.log" 2>&1 &
      pids[next]=$!
      running=$((running + 1)); next=$((next + 1))
    done
    local finished rc=0
    wait -n -p finished "${pids[@]}" || rc=$?
    for i in "${!pids[@]}"; do
      if [ "${pids[i]}" = "$finished" ]; then
        report "$i" "$rc"; unset 'pids[i]'
        running=$((running - 1)); done_count=$((done_count + 1))
      fi
    done
  done
  echo "=== block flows: ${#names[@]} in $((SECONDS - start)) s wall, $jobs at a time, $share cores each"
  if [ ${#failed[@]} -gt 0 ]; then
    printf 'FAILED: %s\n' "${failed[@]}"
    return 1
  fi
}
stage "block flows (OpenROAD, sign-off, STA, ngspice)" blocks
# Planted faults in copies of the finished block runs' own outputs (a routed DEF, GDS or
# extracted netlist, each judged by the flow's check of that output with no second ORFS run), and
# in the chains' netlist and LEF (one ORFS run of the 4-bit chains with both planted).
py=.venv/bin/python
[ -x "$py" ] || py=python3
stage "planted faults in the block runs' outputs" \
  "$py" tests/faults/run.py allcells-abutted-def domains-routed chains-bodies chains-netlist-lef --nproc "$(nproc)"
stage "the planted-fault harness's own gate" "$py" tests/faults/selftest.py
