#!/usr/bin/env bash
# ==============================================================================
# logic_bench.sh  logic bench and reset test in Icarus
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/logic_bench}
mkdir -p "$out"

iverilog -g2012 -o "$out/logic_tb.vvp" benches/logic_tb.sv \
    model/kisfad_model.sv model/kisfad_core_model.sv \
    rtl/kisfad_encoder.sv rtl/kisfad_clock_gate.sv rtl/kisfad_convert.sv \
    rtl/kisfad_cal.sv rtl/kisfad_logic.sv 2> "$out/compile.log" || {
    cat "$out/compile.log" >&2
    exit 1
}

vvp -n "$out/logic_tb.vvp" \
    +synthetic=tests/cases/model_parameters_synthetic.txt \
    +measured=model/parameters_tt.txt
