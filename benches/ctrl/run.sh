#!/usr/bin/env bash
# sigrail controller benches

set -euo pipefail

work=${SIGNOFF_DIR:-build/ctrl}
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "ctrl: $tool is not installed" >&2; exit 1; }
done

# Compile and run one bench, then pull its summary line
run_bench() {
  local name=$1 figure=$2
  shift 2
  local log="$work/$name.log"
  echo "ctrl: compiling $name"
  if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/$name.vvp" "$@" > "$work/$name.compile.log" 2>&1; then
    cat "$work/$name.compile.log" >&2
    echo "ctrl: $name did not compile" >&2
    return 1
  fi
  echo "ctrl: running $name, log in $log"
  if ! vvp -n "$work/$name.vvp" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "ctrl: $name stopped with an error" >&2
    return 1
  fi
  grep -E "FAIL" "$log" | head -n 20 | sed 's/^/  /' || true
  local lines
  lines=$(grep -cE "^$figure = [0-9]+$" "$log" || true)
  if [ "$lines" != 1 ]; then
    echo "ctrl: $name printed $lines summary lines for $figure, not one" >&2
    return 1
  fi
  if ! grep -q '\$finish called' "$log"; then
    echo "ctrl: $name did not reach its end" >&2
    return 1
  fi
  grep -E "^$figure = [0-9]+$" "$log" > "$work/$name.figure"
}

run_bench ctrl_tb failures rtl/sigrail_ctrl.sv model/sigrail_rnm.sv \
  benches/ctrl/ctrl_reference.sv benches/ctrl/ctrl_tb.sv
run_bench reset_tb reset_unknowns rtl/sigrail_ctrl.sv benches/ctrl/reset_tb.sv

# Print the figures only once both benches have passed every step above
cat "$work/ctrl_tb.figure" "$work/reset_tb.figure"
