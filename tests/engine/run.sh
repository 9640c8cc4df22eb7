#!/usr/bin/env bash
# Calibration engine checks

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work="$root/build/engine"
stage=${1:-all}
mkdir -p "$work"
cd "$root"

# Self-checking testbench in Icarus
bench() {
    echo "engine: compiling the testbench"
    iverilog -g2012 -Wall -o "$work/cal_engine_tb.vvp" -s cal_engine_tb \
        rtl/cal_engine.sv tests/engine/cal_engine_tb.sv
    echo "engine: running the testbench"
    vvp -n "$work/cal_engine_tb.vvp" +seed=1 | tee "$work/bench.log"
    grep -qx PASS "$work/bench.log"
}

# Generic synthesis in Yosys
synth() {
    echo "engine: synthesising cal_engine"
    yosys -p "read_slang rtl/cal_engine.sv; synth -top cal_engine; stat" >"$work/yosys.log" 2>&1 || {
        tail -20 "$work/yosys.log"
        echo "engine: yosys failed"
        return 1
    }
    local cells latches flops
    cells=$(awk '/Printing statistics/ { block = 1 } block && / cells$/ { n = $1 } END { print n }' "$work/yosys.log")
    latches=$(grep -c '\$_DLATCH' "$work/yosys.log" || true)
    flops=$(awk '/Printing statistics/ { block = 1; sum = 0 } block && /\$_DFF/ { sum += $1 } END { print sum }' "$work/yosys.log")
    if [ -z "$cells" ] || [ "$latches" -lt 1 ]; then
        echo "engine: no cell count or no clock gate latch in the Yosys log"
        return 1
    fi
    echo "synth_cells = $cells"
    echo "synth_flops = $flops"
}

# Cosimulation view in ngspice at every corner
view() {
    echo "engine: building the cosimulation image"
    make -s build/cosim/cal_engine.vvp
    local corner process vdd temp run failed=0
    for corner in tt:tt:1.8:27 ss_hot:ss:1.62:125 ss_cold:ss:1.62:-40 ff_cold:ff:1.98:-40; do
        IFS=: read -r corner process vdd temp <<<"$corner"
        run="$work/view/$corner"
        rm -rf "$run"
        mkdir -p "$run"
        ln -s ../../../cosim/cal_engine.vvp "$run/cal_engine.vvp"
        sed -e "s|^\(\.lib .*\) tt$|\1 $process|" \
            -e "s|^\.param vdd=.*|.param vdd=$vdd|" \
            -e "s|^\.temp .*|.temp $temp|" \
            tests/engine/cal_engine_view.sp >"$run/cal_engine_view.sp"
        if ! grep -qx "\.temp $temp" "$run/cal_engine_view.sp" \
            || ! grep -qx "\.param vdd=$vdd" "$run/cal_engine_view.sp" \
            || ! grep -q "^\.lib .* $process$" "$run/cal_engine_view.sp"; then
            echo "engine: corner $corner not applied to the view deck"
            failed=1
            continue
        fi
        echo "engine: view check at $corner ($process, $vdd V, $temp C)"
        if ! (cd "$run" && ngspice -b cal_engine_view.sp >run.log 2>&1); then
            tail -20 "$run/run.log"
            echo "engine: ngspice failed at $corner"
            failed=1
            continue
        fi
        grep -E '^(error|view_errors|cal_en_delay_ps|done_rise_ns)' "$run/run.log" || true
        grep -qx 'view_errors = 0' "$run/run.log" || failed=1
    done
    return $failed
}

case "$stage" in
    bench) bench ;;
    synth) synth ;;
    view) view ;;
    all) bench; synth; view ;;
    *) echo "usage: run.sh [bench|synth|view|all]"; exit 2 ;;
esac
echo "engine: $stage passed"
