set terminal pngcairo size 640,400 font "DejaVu Sans,10" noenhanced
set output output
set border 3
set tics nomirror
set grid lc rgb "#d8d8d8"
set key box opaque samplen 2.5 spacing 1.1

# one colour for each corner, in the configuration's order of the plotted corners
set linetype 1 lc rgb "#1f5fa8" lw 1.5 pt 7 ps 0.7
set linetype 2 lc rgb "#c0392b" lw 1.5 pt 5 ps 0.7
set linetype 3 lc rgb "#2e8b57" lw 1.5 pt 9 ps 0.8
set linetype 4 lc rgb "#8e44ad" lw 1.5 pt 11 ps 0.8
