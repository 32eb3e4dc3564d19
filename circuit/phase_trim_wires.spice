.subckt phase_trim_wires lo vdd vss
* bank beside the lo pin, about 30 um of top plate routing
xclo lo vss cparasitic c=3f
.ends phase_trim_wires
