# Eye at the sampler input
# usage: gnuplot -e "data='RUN/eye0.dat'; output='doc/plots/lane_eye_tt.png'; label='long channel, tt'" tools/plots/eye.gp

if (!exists("data")) data = "build/lane/eye0.dat"
if (!exists("output")) output = "doc/plots/lane_eye.png"
if (!exists("label")) label = "long channel"

set terminal png size 640,400 font ",9"
set output output
set title "Differential eye at the sampler input, " . label . " (schematic)"
set xlabel "time (UI)"
set ylabel "outp - outn (mV)"
set grid
unset key
plot data using 1:2 with lines lw 1 lc rgb "#1f4e9c"
