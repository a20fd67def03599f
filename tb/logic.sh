#!/usr/bin/env bash
# Sequencer testbenches in Icarus, for the logic bench of the sign-off
set -u
cd "$(dirname "$0")/.."

# run TARGET FIGURE: the target's log, when it ran to the end and printed FIGURE once
run() {
  local log count
  if log=$(make -s "$1" 2>&1); then
    count=$(grep -Ec "^$2 = [0-9]+$" <<< "$log")
    if [ "$count" -eq 1 ]; then
      printf '%s\n' "$log"
      return 0
    fi
  fi
  grep -Ev '^[a-z_]+ = ' <<< "$log" >&2
  echo "logic: make $1 did not end with one $2 line" >&2
  return 1
}

# Both logs are held back until both benches have finished, so that a failed
# run never leaves a figure behind.
bench=$(run logic-bench failures) || exit 1
reset=$(run logic-reset reset_unknown) || exit 1

printf '%s\n%s\n' "$bench" "$reset"
