load "scripts/plot/style.gp"
data = folder . "/noise.dat"
load folder . "/noise.styles.gp"

set xlabel "IF (MHz)"
set ylabel "DSB noise figure, estimate (dB)"
set logscale x
set xrange [0.07:30]
set yrange [0:*]
set key bottom right

plot for [i = 0:words(styles) - 1] data index i using 1:2 with linespoints lt word(styles, i + 1) + 0 title columnheader(2)
