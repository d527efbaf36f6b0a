#!/usr/bin/env bash
# usage: benches/rtl_sim.sh TESTBENCH FIGURE [FOLDER]
# Compiles and runs tests/rtl/TESTBENCH.sv on the sequencer RTL in FOLDER
# ($SIGNOFF_DIR under signoff), and prints its output only from a run that
# reached its end and printed FIGURE.
set -euo pipefail

testbench=$1
figure=$2
folder=${3:-${SIGNOFF_DIR:?no output folder given}}

sources=(
  rtl/osc_counter.sv
  rtl/beatank_seq.sv
  rtl/selftest_seq.sv
  tests/rtl/beatank_osc_model.sv
  tests/rtl/seq_harness.sv
  "tests/rtl/$testbench.sv"
)

mkdir -p "$folder"
log="$folder/$testbench.log"
rm -f "$log"

if ! iverilog -g2012 -Wall -s "$testbench" -o "$folder/$testbench.vvp" "${sources[@]}"; then
  echo "error: iverilog could not compile $testbench" >&2
  exit 1
fi

status=0
vvp -n "$folder/$testbench.vvp" > "$log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  cat "$log" >&2
  echo "error: vvp exited with status $status" >&2
  exit 1
fi

if ! grep -Eq "^$figure = [0-9]+$" "$log" || ! grep -q '\$finish called' "$log"; then
  cat "$log" >&2
  echo "error: $testbench stopped before it printed $figure" >&2
  exit 1
fi

cat "$log"
