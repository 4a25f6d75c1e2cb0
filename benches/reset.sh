#!/bin/bash
# Reset test: no output of the logic may be x or z after reset, in Icarus
set -euo pipefail
source benches/lib/common.sh

sources=(rtl/tisdq_pkg.sv)
for file in rtl/*.sv; do [ "$file" = rtl/tisdq_pkg.sv ] || sources+=("$file"); done

# check that the count finds unknown outputs when reset is never asserted
say "reset test without reset"
iverilog -g2012 -DNO_RESET -o "$run/no_reset.vvp" "${sources[@]}" benches/logic/reset_tb.sv 1>&2 \
  || fail "iverilog could not build the reset test"
(cd "$run" && vvp -n no_reset.vvp > no_reset.log) || fail "vvp failed (see $run/no_reset.log)"
unknown=$(figure unknown_outputs "$run/no_reset.log")
(( unknown > 0 )) || fail "the reset test finds no unknown output even without reset"
say "  $unknown unknown output bits without reset, as expected"

say "reset test"
iverilog -g2012 -o "$run/reset.vvp" "${sources[@]}" benches/logic/reset_tb.sv 1>&2 \
  || fail "iverilog could not build the reset test"
(cd "$run" && vvp -n reset.vvp > reset.log) || fail "vvp failed (see $run/reset.log)"
grep '^reset_tb:' "$run/reset.log" >&2 || true
echo "unknown_outputs = $(figure unknown_outputs "$run/reset.log")"
echo "outputs_checked = $(figure outputs_checked "$run/reset.log")"
echo "cpu_s = $(cpu_seconds)"
