load "scripts/plot/style.gp"
data = folder . "/compression.dat"
load folder . "/compression.styles.gp"

set xlabel "Available input power (dBm)"
set ylabel "I output amplitude, differential (dBV)"
set key top left

# dashed, the small-signal gain extended from the first step
plot for [i = 0:words(styles) - 1] data index i using 1:3 with linespoints lt word(styles, i + 1) + 0 title columnheader(3), \
     for [i = 0:words(styles) - 1] data index i using 1:4 with lines lt word(styles, i + 1) + 0 dt 2 lw 1 notitle
