#!/bin/bash
# Logic bench: the Verilated logic trains a behavioural byte slice
set -euo pipefail
source benches/lib/common.sh

# lint, test the model, then build the bench when the logic or the model has changed
say "verilator lint of rtl/"
make -s logic-lint 1>&2 || fail "the logic is not lint clean"
say "known-answer tests of the slice model"
make -s model-tests 1>&2 || fail "the slice model fails its tests"
say "building the logic bench"
make -s logic-bench 1>&2 || fail "the logic bench does not build"

# The slice parameters are nominal assumptions of the behavioural model, not transistor figures.
say "running the cases (progress in $run/progress.log)"
build/logic/tisdq-logic-bench benches/logic/nominal.par 2> >(tee "$run/progress.log" >&2) > "$run/figures.txt" \
  || fail "the logic bench did not finish"
for name in failures cases cant_calibrate_cases; do figure "$name" "$run/figures.txt" > /dev/null; done
cat "$run/figures.txt"
echo "cpu_s = $(cpu_seconds)"
