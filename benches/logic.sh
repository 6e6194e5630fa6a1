#!/bin/bash
# Trim logic bench and reset test in Icarus, on the RTL and on the synthesised controller
set -uo pipefail

out=${1:-${SIGNOFF_DIR:?no work folder: give one or set SIGNOFF_DIR}}
params=${CAETIA_PARAMS:-model/caetia_tt.params}
netlist=build/ctrl/caetia_ctrl.v
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog

die() {
    echo "logic.sh: $*" >&2
    exit 1
}

mkdir -p "$out" || die "cannot make $out"
for file in benches/logic_tb.sv benches/logic_reset_tb.sv model/caetia_model.sv rtl/caetia_ctrl.sv \
            "$params" "$netlist" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
    [ -s "$file" ] || die "missing $file"
done

# controller sources of each view
declare -A view
view[rtl]="rtl/caetia_ctrl.sv"
view[gates]="-DFUNCTIONAL -DUNIT_DELAY=#1 $netlist $cells/primitives.v $cells/sky130_fd_sc_hd.v"

# the testbench comes first, so its timescale also holds for the netlist
compile() {
    local bench=$1 name=$2
    # shellcheck disable=SC2086
    iverilog -g2012 -o "$out/${bench}_$name.vvp" "benches/$bench.sv" model/caetia_model.sv ${view[$name]} \
        > "$out/${bench}_$name.compile.log" 2>&1 || die "$bench ($name) does not compile, see $out/${bench}_$name.compile.log"
}

# run one simulation and print the value of one figure from its log
run() {
    local bench=$1 name=$2 mode=$3 figure=$4
    local log=$out/${bench}_${name}_$mode.log options=(+caetia_params="$params")
    [ "$mode" = noisy ] && options+=(+noisy) || options+=(+caetia_quiet)
    vvp -n "$out/${bench}_$name.vvp" "${options[@]}" > "$log" 2>&1 || die "$bench ($name, $mode) failed, see $log"
    grep '^FAIL' "$log" | sed "s/^/$name $mode: /" >&2
    local value
    value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$log")
    [ "$(wc -w <<< "$value")" -eq 1 ] || die "$bench ($name, $mode) printed no $figure, see $log"
    echo "$value"
}

failures=0
checks=0
unknown=0
for name in rtl gates; do
    compile logic_tb "$name"
    compile logic_reset_tb "$name"
    for mode in quiet noisy; do
        value=$(run logic_tb "$name" "$mode" failures) || exit 1
        failures=$((failures + value))
        value=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$out/logic_tb_${name}_$mode.log")
        checks=$((checks + value))
    done
    value=$(run logic_reset_tb "$name" quiet unknown_outputs) || exit 1
    unknown=$((unknown + value))
done

echo "failures = $failures"
echo "unknown_outputs = $unknown"
echo "checks = $checks"
