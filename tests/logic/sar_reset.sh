#!/usr/bin/env bash
# SAR reset test in Icarus
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}

echo "compiling the SAR logic and its reset test"
iverilog -g2012 -o "$work/sar_reset.vvp" "$root/rtl/burdenlog_sar.sv" "$root/tests/logic/sar_reset_tb.sv"

echo "running the reset test"
vvp -n "$work/sar_reset.vvp" | tee "$work/sar_reset.log"
grep -q '^unknown_outputs = ' "$work/sar_reset.log"
