device voltage test netlist
* a transistor at the top level belongs to no cell
.include stress_cells.spice
vdd vdd 0 1.2
xtop vdd 0 a
+ b top
xstray vdd a 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.end
