# Corner run folder outside signoff
# Sourced by tools/spice-run and tools/bench-run with corner, rundir, wires and root set. An empty
# wires leaves the wire factor to the decks, as a command bench sets it itself.

# corner table: the locked corners of signoff/tisdq.limits.toml, then the crossings that the
# specification's ranges allow, which run outside signoff
case $corner in
  tt) process=TT vdd=0.70  temp=25  rspread=1.0 cspread=1.0 ;;
  ss) process=SS vdd=0.665 temp=125 rspread=1.2 cspread=1.2 ;;
  ff) process=FF vdd=0.735 temp=-40 rspread=0.8 cspread=0.8 ;;
  ss_cold) process=SS vdd=0.665 temp=-40 rspread=1.2 cspread=1.2 ;;
  ff_hot) process=FF vdd=0.665 temp=125 rspread=0.8 cspread=0.8 ;;
  tt_rc_low) process=TT vdd=0.70 temp=25 rspread=0.8 cspread=0.8 ;;
  tt_rc_high) process=TT vdd=0.70 temp=25 rspread=1.2 cspread=1.2 ;;
  ss_rc) process=SS vdd=0.665 temp=125 rspread=0.8 cspread=0.8 ;;
  ff_rc) process=FF vdd=0.735 temp=-40 rspread=1.2 cspread=1.2 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

# write header, cells and start-up file
mkdir -p "$rundir"
rundir=$(cd "$rundir" && pwd)
cat > "$rundir/header.spice" <<HDR
* $corner
.include ${PDK_ROOT:-/opt/pdk}/asap7/models/ngspice/7nm_$process.pm
.option seed=1
.temp $temp
.param vdd=$vdd
.param rspread=$rspread
.param cspread=$cspread
HDR
[ -z "$wires" ] || echo ".param wires=$wires" >> "$rundir/header.spice"
cat "$root"/ip/*.sp > "$rundir/cells.spice"
printf 'set num_threads=1\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "${PDK_ROOT:-/opt/pdk}" > "$rundir/.spiceinit"
