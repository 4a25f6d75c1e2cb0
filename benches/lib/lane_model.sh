# Link model on the lane's own bits
# Sourced by lane.sh after common.sh and slice.sh. Run on its own through tools/bench-run with
# --from FOLDER, it replays a finished lane run folder into the current run folder.

standalone=false
if [ "${BASH_SOURCE[0]}" = "$0" ]; then
  set -euo pipefail
  standalone=true
  source benches/lib/common.sh
  source benches/lib/slice.sh
fi
source benches/lib/model_blocks.sh

# receiver ramp of 0.25 mV/ps, a third of the model bench's rate
# Each transfer point is the output's mean over one clock period, and at 0.8 mV/ps that period
# spans 133 mV of input, which rounds the transfer's knees by up to 20 mV.
ramp_span_v=0.225
ramp_start_ps=300
ramp_top_ps=2100
ramp_end_ps=3900
step_time_ps=4200
step_window_ps=400
receiver_stop_ps=$(calc "$step_time_ps + $step_window_ps")

# long channel and long receiver block runs at the corner, into the run folder
model_blocks_long() {
  local settings=$run/model.settings bias_nbias bias_pbias bias_iref long_vref
  {
    echo "# long-mode block runs for the lane's model replay at $SIGNOFF_CORNER"
    long_mode_settings
  } > "$settings"

  say "model blocks: long channel steps"
  channel_deck long '{vdd}' "$(calc "0.19 * $vdd / 0.7")" > "$run/chan_long.sp"
  spice chan_long.sp
  "$model" levels "$settings" long > "$run/levels_long.fig" || fail "no DC levels from the long channel run"

  # start the receiver run from the channel run's bias rails
  read -r bias_nbias bias_pbias bias_iref < <(awk '$1 == "v(nbias)" { n = $3 } $1 == "v(pbias)" { p = $3 }
    $1 == "v(iref)" { i = $3 } END { print n, p, i }' "$run/chan_long.log")
  [ -n "${bias_iref:-}" ] || fail "no bias levels in chan_long.log"

  long_vref=$(figure mid_v "$run/levels_long.fig")
  echo "long_vref_v = $long_vref" >> "$settings"
  say "model blocks: long receiver, vref $long_vref V"
  receiver_deck long "$long_vref" "$(calc "$long_vref - $ramp_span_v")" "$(calc "$long_vref + $ramp_span_v")" \
    "$(figure low_v "$run/levels_long.fig")" "$(figure high_v "$run/levels_long.fig")" > "$run/rx_long.sp"
  spice rx_long.sp
}

# replay: ROUTE LANE_FOLDER PREFIX FIGURES DATA_START READ_PERIOD STOP
# PREFIX names the lane's stimulus files, and FIGURES holds the transistor eye (ck_ figures).
lane_model() {
  local route=$1 from=$2 prefix=$3 figures=$4 data_start=$5 read_period=$6 stop=$7
  local model=build/logic/tisdq-model-bench
  if [ "$route" != long ]; then
    say "no model replay on the $route route: the model's idle low stands for high impedance only with termination on"
    return 0
  fi
  make -s model-bench 1>&2 || fail "the model bench does not build"
  [ -f "$run/model.settings" ] || model_blocks_long

  cat > "$run/lane_model.replay" <<EOF
# lane stimulus, read timing and transistor eye for the model replay
mode = long
victim = $from/$prefix.dqv.inc vsv
enable = $from/$prefix.dqv.inc voed
neighbour_a = $from/$prefix.dqa.inc vsa
neighbour_b = $from/$prefix.dqb.inc vsb
sent = $from/$prefix.sent
ui_s = $UI
data_start_s = $data_start
read_period_s = $read_period
stop_s = $stop
schematic_delay_ps = $(figure ck_delay_ps "$figures")
schematic_height_mv = $(figure ck_height_mv "$figures")
schematic_width_ui = $(figure ck_width_ui "$figures")
wave_out = $run/lane_model.txt
EOF
  say "model replay of the lane's bits"
  "$model" replay "$run/model.settings" "$run/lane_model.replay" > "$run/lane_model.fig" \
    || fail "the model replay failed"
  cat "$run/lane_model.fig"
}

# on its own: --from FOLDER [--figures FILE] [--bursts-per-read N]
if $standalone; then
  wires=1
  bursts_per_read=4
  from=
  figures=
  while [ $# -gt 0 ]; do
    case $1 in
      --from) from=$2; shift 2 ;;
      --figures) figures=$2; shift 2 ;;
      --bursts-per-read) bursts_per_read=$2; shift 2 ;;
      --wires) wires=$2; shift 2 ;;
      *) fail "unknown option $1" ;;
    esac
  done
  [ -d "$from" ] || fail "--from needs a finished lane run folder"
  : "${figures:=$from/lane.fig}"
  [ -f "$figures" ] || fail "no transistor figures in $figures"

  # read timing of the lane bench, first data bit from the lane's own figures
  data_periods=$((16 * bursts_per_read))
  read_periods=$((4 + 4 + data_periods + 4 + 2))
  spacing_periods=$(( ((read_periods + 7 + 7) / 8 + 1) * 8 ))
  read_period=$(calc "$spacing_periods * $T")
  first_data=$(figure first_data_s "$from/lane.fig")

  # the lane deck's own stop time
  stop=$(awk '$1 == "echo" && $2 == "tran-end" { print $4 }' "$from/lane.sp")
  [ -n "$stop" ] || fail "no stop time in $from/lane.sp"
  say "replay of $from, transistor eye from $figures"
  lane_model long "$from" lane "$figures" "$first_data" "$read_period" "$stop"
fi
