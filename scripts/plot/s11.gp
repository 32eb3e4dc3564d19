load "scripts/plot/style.gp"
data = folder . "/s11.dat"
load folder . "/s11.styles.gp"

set xlabel "Frequency (GHz)"
set ylabel "S11, 100 ohm differential (dB)"
set format x "%.2f"
set key top right

plot for [i = 0:words(styles) - 1] data index i using 1:2 with linespoints lt word(styles, i + 1) + 0 title columnheader(2)
