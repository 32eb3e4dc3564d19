one held switch of a quad against gate and node voltage
.include ../../circuit/mixer_quad.spice

* 10 mv across switch a, centred on the node voltage
vnode node 0 0.3
vgate lop 0 0
voff lon 0 0
vinp inp node 5m
vinn inn node 0
voutp outp node -5m
voutn outn node 0
xquad inp inn lop lon outp outn 0 mixer_quad

.control
set wr_vecnames
set wr_singlescale
dc vgate 0 1.4 0.02 vnode 0 1.2 0.05
let conductance = i(voutp) / 10m
let gate = v(lop)
let level = v(node)
wrdata switch.txt gate level conductance
.endc
.end
