#!/usr/bin/env bash
# SAR bench around the real-number model in Icarus
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}

echo "compiling the SAR logic, the model and the bench"
iverilog -g2012 -o "$work/sar_bench.vvp" "$root/rtl/burdenlog_sar.sv" "$root/rtl/burdenlog_model.sv" \
    "$root/tests/logic/sar_bench_tb.sv"

echo "running the bench with tests/cases/model_params_nominal.txt"
vvp -n "$work/sar_bench.vvp" +model_params="$root/tests/cases/model_params_nominal.txt" | tee "$work/sar_bench.log"

# refuse a run that ended without exactly one failures line
if [ "$(grep -c '^failures = [0-9][0-9]*$' "$work/sar_bench.log")" != 1 ]; then
    echo "sar_bench: the bench printed no single failures line, see $work/sar_bench.log" >&2
    exit 1
fi
