.subckt lo_driver_wires in out vdd vss
* abutted to lo_amp
xcin in vss cparasitic c=1f
* route to the two switch gates of a quad, about 60 um
xcout out vss cparasitic c=6f
.ends lo_driver_wires
