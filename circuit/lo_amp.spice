.subckt lo_amp in out vdd vss
xcore in gate gate out vdd vss lo_amp_core
.ends lo_amp

* The feedback resistor ends on a port of its own, so that the block bench can
* break the self-bias loop there with a probe. lo_amp ties it back to the gate.
.subckt lo_amp_core in gate feedback out vdd vss

* coupling, 150 ff, about six times the inverter input
xcin in gate cap_cmim w=10u l=10u

* inverter, pmos twice the nmos for a mid-rail trip
xmn out gate vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp out gate vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3

* feedback, about 12 kohm, settles the bias within a few ns
xrf out feedback vss rhigh w=0.5u l=4u b=0
.ends lo_amp_core
