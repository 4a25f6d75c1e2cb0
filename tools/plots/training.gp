# Training trace of the link model bench
# usage: gnuplot -e "data='RUN/training.trace'; output='doc/plots/training.png'; label='long channel, tt'" tools/plots/training.gp

if (!exists("data")) data = "build/model/training.trace"
if (!exists("output")) output = "doc/plots/training.png"
if (!exists("label")) label = "long channel"

set terminal png size 640,480 font ",9"
set output output
set multiplot layout 2,1 title "Training from reset on the link model, " . label . " (model)"
set grid
set xlabel "time (us)"
set key outside right

set ylabel "code"
plot data using 1:5 with steps lw 1.5 lc rgb "#1f4e9c" title "dly", \
     data using 1:4 with steps lw 1.5 lc rgb "#c0392b" title "dcc", \
     data using 1:3 with steps lw 1.5 lc rgb "#27ae60" title "gate fine"

set ylabel "dsk code"
plot for [lane = 0:7] data using 1:(column(6 + lane)) with steps lw 1 title sprintf("dsk%d", lane)
unset multiplot
