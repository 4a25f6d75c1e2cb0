# Shared helpers for the command benches
# Sourced by each bench; figures go to stdout as `name = value`, everything else to stderr.

root=$(pwd)
bin=$root/build/bin
: "${SIGNOFF_DIR:?run this bench through signoff}"
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}"
run=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')

say() { echo "[$SIGNOFF_CORNER] $*" >&2; }
fail() { echo "[$SIGNOFF_CORNER] FAIL: $*" >&2; exit 1; }

# run one deck in the run folder and make sure it reached its stop time
spice() {
  local deck=$1 log=${1%.sp}.log stop
  say "ngspice $deck"
  (cd "$run" && ngspice -b "$deck" > "$log" 2>&1) || fail "ngspice exited with an error on $deck (see $run/$log)"
  if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|no such vector' "$run/$log"; then
    grep -E '^(Error|ERROR)|Timestep too small|aborted|no such vector' "$run/$log" | head -3 >&2
    fail "ngspice failed on $deck"
  fi
  # decks end their transient with: let last = time[length(time)-1] and echo tran-end $&last STOP
  if grep -q "tran-end" "$run/$deck"; then
    awk '/^tran-end/ { done = ($2 >= 0.999 * $3) } END { exit !done }' "$run/$log" \
      || fail "$deck stopped before its end time (see $run/$log)"
  fi
}

# read one figure from a `name = value` listing
figure() {
  local name=$1 file=$2 value
  value=$(awk -v n="$name" '$1 == n && $2 == "=" { print $3 }' "$file" | tail -1)
  [ -n "$value" ] || fail "no figure $name in $file"
  echo "$value"
}

# arithmetic in awk, printed with six digits
calc() { awk "BEGIN { printf \"%.6g\", $* }"; }

# binary digits of a code, lowest first, as vdd or 0
levels() {
  local code=$1 width=$2 k
  for ((k = 0; k < width; k++)); do
    if (( (code >> k) & 1 )); then printf '%s ' "$vdd"; else printf '0 '; fi
  done
}
