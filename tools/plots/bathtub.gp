# Bathtub of the link model bench's narrowest sampler
# usage: gnuplot -e "data='RUN/bathtub.dat'; output='doc/plots/bathtub.png'; label='long channel, tt'" tools/plots/bathtub.gp

if (!exists("data")) data = "build/model/bathtub.dat"
if (!exists("output")) output = "doc/plots/bathtub.png"
if (!exists("label")) label = "long channel"

set terminal png size 640,400 font ",9"
set output output
set title "Estimated error rate against the sampling shift, " . label . " (model, 1 mV and 0.5 ps rms)"
set xlabel "shift of the sampling edges from training (UI)"
set ylabel "error rate"
set logscale y
set format y "1e%T"
set yrange [1e-20:1]
set grid
unset key
# rates below the plot's floor are drawn at the floor
plot data using 1:($2 < 1e-20 ? 1e-20 : $2) with lines lw 1.5 lc rgb "#1f4e9c", 1e-12 with lines dt 2 lc rgb "#888888"
