a subcircuit defined twice, as signoff's cells and a level's include can give it
.subckt top a b
xn a b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.ends top
.subckt top a b
xp a b 0 0 sg13_lv_pmos w=1u l=0.13u ng=1
.ends top
xtop n1 n2 top
.end
