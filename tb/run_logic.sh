#!/usr/bin/env bash
# Logic bench: the self-checking testbench in Verilator and the reset test in Icarus.
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
cd "$work"

# SELF-CHECKING TESTBENCH
rm -rf obj_tb
verilator --binary --timing -Wno-fatal --top-module cal_sar_tb -Mdir obj_tb -o cal_sar_tb \
    "$root/rtl/cal_sar.sv" "$root/tb/cal_sar_tb.sv" > verilator.log 2>&1 \
    || { tail -n 20 verilator.log; exit 1; }
./obj_tb/cal_sar_tb > testbench.log 2>&1 || { tail -n 20 testbench.log; exit 1; }

# RESET TEST
iverilog -g2012 -o reset_tb "$root/rtl/cal_sar.sv" "$root/tb/cal_sar_reset_tb.sv" > iverilog.log 2>&1 \
    || { tail -n 20 iverilog.log; exit 1; }
vvp -n reset_tb > reset.log 2>&1 || { tail -n 20 reset.log; exit 1; }

# FIGURES
# Each log must hold its figure exactly once, or the bench fails.
for pair in "testbench.log failures" "reset.log reset_unknowns"; do
    set -- $pair
    lines=$(grep -c "^$2 = [0-9][0-9]*$" "$1" || true)
    if [ "$lines" != 1 ]; then
        echo "$1: expected one '$2 = N' line, found $lines"
        exit 1
    fi
    grep "^$2 = " "$1"
done
grep '^FAIL' testbench.log || true
