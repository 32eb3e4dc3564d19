load 'scripts/plot/style.gp'
set xlabel "trim code"
set ylabel "quad gate I/Q skew at the LO (deg)"
set xrange [0:63]
set xtics 8
set key top left
plot for [corner=1:4] data using 1:(column(corner + 1)) with lines lt corner title columnhead(corner + 1), \
     for [corner=1:4] data using 1:(column(corner + 5)) with lines lt corner dt 2 title columnhead(corner + 5)
