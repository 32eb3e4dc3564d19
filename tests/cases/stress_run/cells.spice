.subckt phase_trim lop on vss
xc lop pa cap_cmim w=2u l=2u
xm pa on pb vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends phase_trim
.subckt trim_complement in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends trim_complement
.subckt lo_amp_core in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends lo_amp_core
.subckt lo_driver in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends lo_driver
.subckt frontend vdd vss lo trim0
xtrim lo trim0 vss phase_trim
xcode trim0 trimb vdd vss trim_complement
xamp lo drive vdd vss lo_amp_core
xdriver drive gate vdd vss lo_driver
.ends frontend
