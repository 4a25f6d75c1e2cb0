#!/bin/bash
# Device tables at every corner
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
rundir=$root/build/tables

# build the reducer
make -s -C "$root/src" ../build/bin/tisdq-tables

# run both decks at each corner, one ngspice at a time
specs=()
for corner in tt ss ff; do
  for deck in devices fo4; do
    echo "tables: $deck at $corner" >&2
    "$root/tools/spice-run" "$corner" "$root/tools/tables/$deck.sp" "$rundir/$corner/$deck"
  done
  specs+=("$corner:$rundir/$corner")
done

# reduce into the committed tables
mkdir -p "$root/tables"
"$root/build/bin/tisdq-tables" --out "$root/tables" "${specs[@]}"
echo "tables: done" >&2
