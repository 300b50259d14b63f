#!/usr/bin/env bash
# Runs `cargo test` on one test target and appends each test's wall time to its result line,
# then prints the times summed per module (the file of tests/integration/ a test is in).
#
# Stable libtest prints no times, but its order is fixed: it starts the tests in name order (the
# order `--list` prints), at most --test-threads at once, and starts the next one as soon as it
# has printed a result. So the first `threads` tests start with the run, and the test at place k
# of the list starts when the result at place k - threads of the completion order is printed.
# The times only annotate the log: nothing here changes what runs or any verdict.
#
#   bash scripts/test-times.sh CARGO_TEST_ARGS... [-- TEST_BINARY_ARGS...]
#   bash scripts/test-times.sh annotate LIST THREADS
# The second form is the annotator alone: it reads "<microseconds> <line>" on standard input and
# the test names, one a line in start order, from the file LIST (tests/integration/ci_times.rs).
set -euo pipefail

# Prefixes each line of standard input with the time it was read, in microseconds.
stamp() {
  local line
  while IFS= read -r line || [ -n "$line" ]; do
    printf '%s %s\n' "${EPOCHREALTIME/[.,]/}" "$line"
  done
}

# Microseconds as seconds with three decimals.
seconds() {
  printf '%d.%03d' $(($1 / 1000000)) $(($1 % 1000000 / 1000))
}

# Reads stamped libtest output and prints it unstamped, each result line with ` <S s>` added.
annotate() {
  local list=$1 threads=$2
  local -A place=() module_us=() module_count=()
  local name count=0
  while IFS= read -r name; do
    [ -n "$name" ] || continue
    place[$name]=$count
    count=$((count + 1))
  done < "$list"
  local -a ended=()
  local begun="" stamped now line k start took module timed=0
  while IFS= read -r stamped; do
    now=${stamped%% *}
    line=${stamped#* }
    if [ -z "$begun" ] && [[ $line =~ ^running\ [0-9]+\ tests?$ ]]; then
      begun=$now
    fi
    if [ -n "$begun" ] && [[ $line =~ ^test\ ([^ ]+)\ \.\.\.\  ]] && [ -n "${place[${BASH_REMATCH[1]}]+set}" ]; then
      name=${BASH_REMATCH[1]}
      k=${place[$name]}
      start=$begun
      [ "$k" -lt "$threads" ] || start=${ended[k - threads]:-}
      ended+=("$now")
      # A start not yet seen means the output is not the listed run's: no time rather than a wrong one.
      if [ -n "$start" ]; then
        took=$((now - start))
        line="$line <$(seconds "$took") s>"
        module=${name%%::*}
        module_us[$module]=$(( ${module_us[$module]:-0} + took ))
        module_count[$module]=$(( ${module_count[$module]:-0} + 1 ))
        timed=$((timed + 1))
      fi
    fi
    printf '%s\n' "$line"
  done
  echo "=== test times: $timed of $count listed tests timed, $threads at a time; per module, the sum of its tests' wall times:"
  for module in "${!module_us[@]}"; do
    printf '%s %s %s\n' "${module_us[$module]}" "$module" "${module_count[$module]}"
  done | sort -rn | while read -r took module count; do
    printf '  %10s s  %-22s %3d tests\n' "$(seconds "$took")" "$module" "$count"
  done
}

if [ "${1:-}" = annotate ]; then
  [ $# -eq 3 ] || { echo "usage: $0 annotate LIST THREADS" >&2; exit 2; }
  annotate "$2" "$3"
  exit
fi

cargo_args=() binary_args=()
while [ $# -gt 0 ] && [ "$1" != -- ]; do cargo_args+=("$1"); shift; done
[ $# -eq 0 ] || { shift; binary_args=("$@"); }
# Stated rather than left to libtest's default, so the annotator counts the same number.
threads=${RUST_TEST_THREADS:-$(nproc)}
list=$(mktemp)
trap 'rm -f "$list"' EXIT
cargo test "${cargo_args[@]}" -- "${binary_args[@]}" --list --format terse |
  sed -n 's/: test$//p' > "$list"
cargo test "${cargo_args[@]}" -- "${binary_args[@]}" --test-threads "$threads" 2>&1 | stamp | annotate "$list" "$threads"
