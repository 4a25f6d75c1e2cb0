# Duty loop code trace
# usage: gnuplot -e "data='RUN/loop_in40_pos.trace'; output='doc/plots/duty_loop.png'" tools/plots/duty_loop.gp

if (!exists("data")) data = "build/strobe/loop.trace"
if (!exists("output")) output = "doc/plots/duty_loop.png"
if (!exists("label")) label = "input duty 40 %, comparator at +3 sigma"

set terminal png size 720,440 font ",10"
set output output
set title "Duty loop phase codes, " . label
set xlabel "decision"
set ylabel "dcc code"
set grid
set key bottom right
set offsets 0, 0, 1, 1

plot data using 1:3 with steps lw 2 lc rgb "#1f4e9c" title "chop low phase", \
     data using 1:4 with steps lw 2 lc rgb "#c0392b" title "chop high phase", \
     data using 1:(($3 + $4) / 2) with lines lw 1 dt 2 lc rgb "#555555" title "mean of the two"
