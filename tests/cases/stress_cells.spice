* an inner cell with a transistor and a resistor
.subckt inner p q vss
xm p q mid vss sg13_lv_pmos w=1u l=0.13u ng=1
xr mid vss vss rhigh w=0.5u l=4u b=0
.ends inner

.subckt TOP vdd vss in out width=1u
XN out in vss vss sg13_lv_nmos w={width} l=0.13u ng=1 ; inline note
xi out in vss inner
.ends TOP
