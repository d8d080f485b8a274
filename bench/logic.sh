#!/usr/bin/env bash
# =============================================================================
# logic.sh  controller benches around the model under Icarus
# =============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

# -----------------------------------------------------------------------------
# Compile and run each bench
# -----------------------------------------------------------------------------
# Both are compiled from source on every run. A compile error, a crash or a
# non-zero exit ($fatal) stops the command before any figure is printed.
for bench in conversion reset; do
    if ! iverilog -g2012 -o "$out/$bench.vvp" "bench/logic/${bench}_bench.sv" \
            model/sar_adc_model.sv rtl/sar_ctrl.sv > "$out/$bench.compile.log" 2>&1; then
        tail -20 "$out/$bench.compile.log"
        echo "logic: the $bench bench does not compile"
        exit 1
    fi
    vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1
    status=$?
    if [ "$status" -ne 0 ]; then
        tail -20 "$out/$bench.log"
        echo "logic: the $bench bench exited with status $status"
        exit 1
    fi
done

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
python3 bench/logic/summary.py "$out/conversion.log" "$out/reset.log"
