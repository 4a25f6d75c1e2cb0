# Channel loss plot
# usage: gnuplot -e "data='build/channels/test'; output='doc/plots/channel_loss.png'" tools/plots/channel_loss.gp

if (!exists("data")) data = "build/channels/test"
if (!exists("output")) output = "doc/plots/channel_loss.png"

set terminal png size 720,440 font ",10"
set output output
set title "Victim insertion loss and far-end crosstalk, 50 ohm ports"
set xlabel "frequency (GHz)"
set ylabel "magnitude (dB)"
set xrange [0:20]
set yrange [-40:0]
set grid
set key bottom left

# plot |2 V| at the far end for a 1 V source behind 50 ohm
db(re, im) = 20 * log10(2 * sqrt(re**2 + im**2))
long = data . "/ac_chan_long_dq.txt"
short = data . "/ac_chan_short_dq.txt"
plot long using ($1/1e9):(db($2,$3)) with lines lw 2 lc rgb "#1f4e9c" title "long route, through", \
     short using ($1/1e9):(db($2,$3)) with lines lw 2 lc rgb "#c0392b" title "short route, through", \
     long using ($1/1e9):(db($4,$5)) with lines lw 2 lc rgb "#7fa7e0" title "long route, far-end crosstalk", \
     short using ($1/1e9):(db($4,$5)) with lines lw 2 lc rgb "#eea29a" title "short route, far-end crosstalk"
