an instance with a node too few
.subckt top a b c
xn a b c 0 sg13_lv_nmos w=1u l=0.13u ng=1
.ends top
xtop n1 n2 top
.end
