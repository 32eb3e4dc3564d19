.subckt lo_amp_wires in out vdd vss
* lo route from the input pin to the coupling cap, about 40 um
xcin in vss cparasitic c=4f
* short hop to the first driver stage
xcout out vss cparasitic c=2f
.ends lo_amp_wires
