* the reference as a bias generator could supply it: a kit pmos mirror from a supply
* of its own, so that vdd carries only the front end's current and vreference the
* reference into ibias
vreference_supply reference_supply 0 {vdd}
* a deck that also holds an ideal reference sets reference_current to 0 until sleep
.param reference_current=100u
ireference reference_gate 0 {reference_current}
xreference_diode reference_gate reference_gate reference_supply reference_supply sg13_lv_pmos w=10u l=1u ng=1
xreference_out reference_out reference_gate reference_supply reference_supply sg13_lv_pmos w=10u l=1u ng=1
vreference reference_out ibias 0
