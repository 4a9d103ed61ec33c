#!/bin/sh
# Compiles and runs one Icarus testbench of the neuron logic: sh tb/run.sh logic|reset
set -u
cd "$(dirname "$0")/.." || exit 1

case "${1:-}" in
    logic) top=logic_bench; figure=failures
           sources="rtl/test_sequencer.sv rtl/trim_register.sv rtl/neuron_logic.sv model/lif_model.sv tb/logic_bench.sv" ;;
    reset) top=reset_bench; figure=unknown_outputs
           sources="rtl/test_sequencer.sv rtl/trim_register.sv rtl/neuron_logic.sv tb/reset_bench.sv" ;;
    *)     echo "usage: sh tb/run.sh logic|reset" >&2; exit 2 ;;
esac

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d) || exit 1
    trap 'rm -rf "$work"' EXIT
fi

iverilog -g2012 -Wall -Wno-timescale -o "$work/$top.vvp" -s "$top" $sources || exit 1

# a bench prints its figure only once every case has run
vvp -n "$work/$top.vvp" >"$work/$top.log" 2>&1
status=$?
cat "$work/$top.log"
[ "$status" -eq 0 ] || exit 1
grep -Eq "^$figure = [0-9]+$" "$work/$top.log" || { echo "run.sh: no $figure line" >&2; exit 1; }
