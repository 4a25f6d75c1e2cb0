#!/bin/bash
# Model bench: block runs at the corner, then the Verilated logic trains the link model on them
set -euo pipefail
source benches/lib/common.sh
source benches/lib/slice.sh
source benches/lib/model_blocks.sh

wires=1
while [ $# -gt 0 ]; do
  case $1 in
    --wires) wires=$2; shift 2 ;;
    *) fail "unknown option $1" ;;
  esac
done

# receiver ramp and step, in ps
ramp_start_ps=300
ramp_top_ps=1050
ramp_end_ps=1800
step_time_ps=2100
step_window_ps=400
receiver_stop_ps=$(calc "$step_time_ps + $step_window_ps")

make -s model-bench 1>&2 || fail "the model bench does not build"
model=build/logic/tisdq-model-bench

settings=$run/model.settings
{
  echo "# block runs of this model bench at $SIGNOFF_CORNER"
  long_mode_settings
  cat <<EOF
short_channel = $run/chan_short.txt
short_receiver = $run/rx_short.txt
EOF
} > "$settings"

# channels with drivers, pads and termination
say "long channel steps"
channel_deck long '{vdd}' "$(calc "0.19 * $vdd / 0.7")" > "$run/chan_long.sp"
spice chan_long.sp
"$model" levels "$settings" long > "$run/levels_long.fig" || fail "no DC levels from the long channel run"
say "short channel steps"
channel_deck short 0 "$half" > "$run/chan_short.sp"
spice chan_short.sp
"$model" levels "$settings" short > "$run/levels_short.fig" || fail "no DC levels from the short channel run"

# bias rails from the long channel run's operating point
read -r bias_nbias bias_pbias bias_iref < <(awk '$1 == "v(nbias)" { n = $3 } $1 == "v(pbias)" { p = $3 } $1 == "v(iref)" { i = $3 }
  END { print n, p, i }' "$run/chan_long.log")
[ -n "${bias_iref:-}" ] || fail "no bias levels in chan_long.log"

# receiver at each mode's common mode, over the mode's levels at the pad
# Vref is the mid of the far-pad DC levels in the long mode and VDD/2 in the short mode.
long_vref=$(figure mid_v "$run/levels_long.fig")
short_vref=$half
echo "long_vref_v = $long_vref" >> "$settings"
echo "short_vref_v = $short_vref" >> "$settings"
say "long receiver, vref $long_vref V"
receiver_deck long "$long_vref" "$(calc "$long_vref - 0.3")" "$(calc "$long_vref + 0.3")" \
  "$(figure low_v "$run/levels_long.fig")" "$(figure high_v "$run/levels_long.fig")" > "$run/rx_long.sp"
spice rx_long.sp
say "short receiver, vref $short_vref V"
receiver_deck short "$short_vref" "$(calc "$short_vref - 0.5")" "$(calc "$short_vref + 0.5")" \
  "$(figure low_v "$run/levels_short.fig")" "$(figure high_v "$run/levels_short.fig")" > "$run/rx_short.sp"
spice rx_short.sp

# strobe path, dly, dcc, gate, sampler, detector and dsk at the corner, into the model's parameters
measured_parameters "$run/model.par" "$long_vref" \
  "$(calc "($(figure high_v "$run/levels_long.fig") - $(figure low_v "$run/levels_long.fig")) / 2")"

# training, reads and eyes on the model
# Parameters that no deck measures keep the defaults of src/model/parameters.hpp.
say "training on the model (progress in $run/model.log)"
"$model" run "$settings" "$run/model.par" "$run/codes.txt" 2> >(tee "$run/model.log" >&2) > "$run/model.fig" \
  || fail "the model run did not finish"
# A training that fails leaves its figures out, and their rows fail as missing.
say "codes for the lane bench in $run/codes.txt"
cat "$run/model.fig"
echo "cpu_s = $(cpu_seconds)"
