an include whose file name has capitals
.INCLUDE Stress_Inner.spice
XTOP n1 n2 TOP
.end
