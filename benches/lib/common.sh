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
# A deck that stops on "timestep too small" is run again with half the maximum step, down to 0.25 ps,
# because the kit's FinFET model loses convergence at a few points that a smaller step steps over.
# A deck whose transient finds no operating point from its .nodeset is run again with the same
# levels as .ic, and then with neither: which of the three converges changes with the codes alone.
spice() {
  local deck=$1 log=${1%.sp}.log step status start=nodeset
  while :; do
    say "ngspice $deck"
    status=0
    (cd "$run" && ngspice -b "$deck" > "$log" 2>&1) || status=$?
    if grep -q 'Transient op failed' "$run/$log"; then
      cp "$run/$log" "$run/${log%.log}.$start.log"
      if [ "$start" = nodeset ] && grep -q '^\.nodeset ' "$run/$deck"; then
        start=ic
        sed -i 's/^\.nodeset /.ic /' "$run/$deck"
        say "no operating point in $deck from its .nodeset, running it again with the same levels as .ic"
      elif [ "$start" = ic ]; then
        start=none
        sed -i 's/^\.ic /* left out: .ic /' "$run/$deck"
        say "no operating point in $deck from its .ic, running it again without start levels"
      else
        fail "ngspice found no operating point for $deck (see $run/$log)"
      fi
      continue
    fi
    if grep -q 'Timestep too small' "$run/$log"; then
      step=$(awk '$1 == "tran" { sub(/p$/, "", $5); print $5; exit }' "$run/$deck")
      awk -v s="$step" 'BEGIN { exit !(s > 0.3) }' || fail "ngspice lost convergence on $deck at every step size (see $run/$log)"
      say "timestep too small in $deck at ${step} ps maximum step, running it again at half that"
      cp "$run/$log" "$run/${log%.log}.step$step.log"
      sed -i "s/^tran \([^ ]*\) \([^ ]*\) \([^ ]*\) ${step}p/tran \1 \2 \3 $(calc "$step / 2")p/" "$run/$deck"
      continue
    fi
    [ "$status" = 0 ] || fail "ngspice exited with status $status on $deck (see $run/$log)"
    break
  done
  # hand the final log to the command output, where signoff reads it too
  # (less ngspice's progress lines, which carry no message)
  echo "---- $log" >&2
  tr '\r' '\n' < "$run/$log" | grep -v '^ *Reference value' >&2 || true
  echo "---- end of $log" >&2
  if grep -Eq '^(Error|ERROR)|simulation\(s\) aborted|no such vector' "$run/$log"; then
    grep -E '^(Error|ERROR)|aborted|no such vector' "$run/$log" | head -3 >&2
    fail "ngspice failed on $deck"
  fi
  # decks end their transient with: let last = time[length(time)-1] and echo tran-end $&last STOP
  if grep -q "tran-end" "$run/$deck"; then
    awk -v number='^[-+]?[0-9]*[.]?[0-9]+([eE][-+]?[0-9]+)?$' '
      /^tran-end/ { seen = 1; done = ($2 ~ number && $3 ~ number && $3 > 0 && $2 >= 0.999 * $3) }
      END { exit !(seen && done) }' "$run/$log" \
      || fail "$deck stopped before its end time, or its end time is not a number (see $run/$log)"
  fi
}

# read one figure from a `name = value` listing
figure() {
  local name=$1 file=$2 value
  value=$(awk -v n="$name" '$1 == n && $2 == "=" { print $3 }' "$file" | tail -1)
  [ -n "$value" ] || fail "no figure $name in $file"
  echo "$value"
}

# CPU seconds of this bench's finished children so far, ngspice and the tools
cpu_seconds() { awk -v tick="$(getconf CLK_TCK)" '{ printf "%.2f", ($16 + $17) / tick }' "/proc/$$/stat"; }

# arithmetic in awk, printed with six digits
calc() { awk "BEGIN { printf \"%.6g\", $* }"; }

# binary digits of a code, lowest first, as vdd or 0
levels() {
  local code=$1 width=$2 k
  for ((k = 0; k < width; k++)); do
    if (( (code >> k) & 1 )); then printf '%s ' "$vdd"; else printf '0 '; fi
  done
}
