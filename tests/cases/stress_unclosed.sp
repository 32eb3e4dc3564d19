a subcircuit without its end
.subckt top a b
xn a b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.end
