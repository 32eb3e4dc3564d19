.subckt coil a b l=1n
* series loss for q = 10 at 5.25 ghz
L1 a mid {l}
R1 mid b {2*3.14159265*5.25e9*l/10}
.ends coil
