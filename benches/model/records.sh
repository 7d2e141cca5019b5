#!/usr/bin/env bash
# sigrail model records too long for the transistor benches: enable and VDD_AO checks, a MODE
# sequence and a burst train over milliseconds. Each record prints its figures and PASS or FAIL;
# a FAIL is a finding about the regulator as the model sees it, written into the design notes.

set -euo pipefail

work=${MODEL_DIR:-build/model}
stop_ms=${STOP_MS:-2}
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "model: $tool is not installed" >&2; exit 1; }
done

status=0
for record in enable mode bursts; do
  echo "model: compiling $record"
  iverilog -g2012 -Wall -Wno-timescale -o "$work/$record.vvp" rtl/sigrail_ctrl.sv model/sigrail_rnm.sv \
    "benches/model/${record}_tb.sv"
  echo "model: running $record, log in $work/$record.log"
  vvp -n "$work/$record.vvp" "+STOP_MS=$stop_ms" > "$work/$record.log" 2>&1 || status=1
  if ! grep -q '\$finish called' "$work/$record.log"; then
    echo "model: $record did not reach its end" >&2
    status=1
  fi
  grep -E "^[a-z_0-9]+ = |^(PASS|FAIL)" "$work/$record.log" | sed "s/^/  $record: /"
  grep -q "^PASS" "$work/$record.log" || status=1
done
exit $status
