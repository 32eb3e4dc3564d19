.subckt mixer_quad_wires inp inn lop lon outp outn vss
* rf inputs, about 20 um of metal2 to two drains each
XCinp inp vss cparasitic c=4f
XCinn inn vss cparasitic c=4f
* lo gate lines, about 25 um from the driver to two gates
XClop lop vss cparasitic c=5f
XClon lon vss cparasitic c=5f
* baseband outputs, short run to the load cap
XCoutp outp vss cparasitic c=3f
XCoutn outn vss cparasitic c=3f
.ends
