load "scripts/plot/style.gp"
data = folder . "/gain.dat"
load folder . "/gain.styles.gp"

set xlabel "RF frequency (GHz)"
set ylabel "Conversion gain (dB)"
set key outside right top
set xtics 0.05
set autoscale xfix
set offsets 0.01, 0.01, 0, 0
set format x "%.2f"

# band edges
set arrow from 5.15, graph 0 to 5.15, graph 1 nohead dt 3 lc rgb "#808080"
set arrow from 5.35, graph 0 to 5.35, graph 1 nohead dt 3 lc rgb "#808080"

plot for [i = 0:words(styles) - 1] data index i using 1:2 with linespoints lt word(styles, i + 1) + 0 title columnheader(2), \
     for [i = 0:words(styles) - 1] data index i using 1:3 with lines lt word(styles, i + 1) + 0 dt 2 title columnheader(3)
