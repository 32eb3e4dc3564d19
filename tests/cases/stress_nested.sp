a subcircuit inside another
.subckt outer a b
.subckt inner c d
.ends inner
.ends outer
.end
