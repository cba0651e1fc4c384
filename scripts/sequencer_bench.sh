#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# sequencer_bench.sh  sequencer RTL benches in Icarus
# ----------------------------------------------------------------------------
set -euo pipefail

root=$PWD
run_dir=${SIGNOFF_DIR:-$root/build/sequencer_bench}
model_params=${MODEL_PARAMS:-rtl/stim_model_tt.params}
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
time_limit=600

case $model_params in
    /*) ;;
    *)  model_params=$root/$model_params ;;
esac

die() {
    echo "sequencer_bench: $*" >&2
    exit 1
}

# Tools and sources
for tool in iverilog vvp timeout; do
    command -v "$tool" >/dev/null || die "missing tool: $tool"
done

rtl=("$root/rtl/sequencer.sv" "$kit/sg13g2_stdcell.v" "$kit/sg13g2_udp.v")
for file in "${rtl[@]}" "$root/rtl/stim_model.sv" "$root/tests/cases/sequencer_tb.sv" \
            "$root/tests/cases/sequencer_reset_tb.sv" "$model_params"; do
    [ -f "$file" ] || die "missing file: $file"
done

mkdir -p "$run_dir"
cd "$run_dir"

# Build and run one bench, with its output in NAME.log
run_bench() {
    local name=$1
    shift
    iverilog -g2012 -gno-specify -s "$name" -o "$name.vvp" "$@" > "$name.build.log" 2>&1 ||
        { tail -n 30 "$name.build.log" >&2; die "$name does not compile"; }
    local status=0
    timeout "$time_limit" vvp -n "$name.vvp" "+model_params=$model_params" > "$name.log" 2>&1 || status=$?
    if [ "$status" -ne 0 ]; then
        tail -n 20 "$name.log" >&2
        die "$name did not finish (exit status $status)"
    fi
}

# The figure line, which must appear exactly once
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+\$" "$log" || true)
    [ -n "$lines" ] || die "$log has no $name figure"
    [ "$(printf '%s\n' "$lines" | wc -l)" -eq 1 ] || die "$log has more than one $name figure"
    printf '%s\n' "$lines"
}

run_bench sequencer_tb "$root/tests/cases/sequencer_tb.sv" "$root/rtl/stim_model.sv" "${rtl[@]}"
run_bench sequencer_reset_tb "$root/tests/cases/sequencer_reset_tb.sv" "${rtl[@]}"

failures=$(figure failures sequencer_tb.log)
unknown=$(figure unknown_outputs sequencer_reset_tb.log)

grep '^FAIL ' sequencer_tb.log || true
echo "$failures"
echo "$unknown"
