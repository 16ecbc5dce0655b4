#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/ctrl}
mkdir -p "$run"
cd "$run"

rtl="$root/rtl/kutal_ctrl.sv"
model="$root/model/kutal_lna_model.sv"
bench="$root/tb/kutal_ctrl_tb.sv"
reset_bench="$root/tb/kutal_ctrl_reset_tb.sv"

stop() {
    echo "ctrl: $1, see $run/$2" >&2
    exit 1
}

# a step's log must be empty, because a warning fails the bench as an error does
build() {
    local log=$1
    shift
    "$@" >"$log" 2>&1 || stop "build failed" "$log"
    [[ -s $log ]] && stop "build warned" "$log"
    return 0
}

# the value of the one summary line in a log
summary() {
    local name=$1 log=$2
    [[ $(grep -cE "^$name = [0-9]+$" "$log") -eq 1 ]] || stop "no single $name line" "$log"
    grep -E "^$name = [0-9]+$" "$log" | sed 's/.* = //'
}

rm -rf obj_dir ctrl_tb.vvp ctrl_reset_tb.vvp

build icarus_build.log iverilog -g2012 -Wall -s kutal_ctrl_tb -o ctrl_tb.vvp "$bench" "$rtl" "$model"
vvp -n ctrl_tb.vvp >icarus.log 2>&1 || stop "Icarus run failed" icarus.log

# Verilator logs its own report and make's lines on a clean build, and stops on any warning itself.
verilator --binary --timing -Wall --timescale 1ns/1ps --top-module kutal_ctrl_tb \
    -Mdir obj_dir -o kutal_ctrl_tb "$bench" "$rtl" "$model" >verilator_build.log 2>&1 ||
    stop "Verilator build failed" verilator_build.log
obj_dir/kutal_ctrl_tb >verilator.log 2>&1 || stop "Verilator run failed" verilator.log

build reset_build.log iverilog -g2012 -Wall -s kutal_ctrl_reset_tb -o ctrl_reset_tb.vvp "$reset_bench" "$rtl"
vvp -n ctrl_reset_tb.vvp >reset.log 2>&1 || stop "reset test failed" reset.log

icarus_failures=$(summary failures icarus.log)
verilator_failures=$(summary failures verilator.log)
reset_unknowns=$(summary reset_unknowns reset.log)

echo "failures = $((icarus_failures + verilator_failures))"
echo "reset_unknowns = $reset_unknowns"
