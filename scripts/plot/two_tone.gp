load "scripts/plot/style.gp"
data = folder . "/two_tone.dat"

set xlabel "Available input power per tone (dBm)"
set ylabel "I output amplitude, differential (dBV)"
set key top left

# index 0 the model's tones, 1 their extrapolations to the intercept, 2 the transistors' single tone
plot data index 0 using 1:2 with linespoints lt 1 title "model, fundamental", \
     data index 0 using 1:3 with linespoints lt 2 title "model, third order", \
     data index 1 using 1:2 with lines lt 1 dt 2 notitle, \
     data index 1 using 1:3 with lines lt 2 dt 2 title columnheader(3), \
     data index 2 using 1:3 with points lt 3 title columnheader(3)
