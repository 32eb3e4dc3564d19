.subckt gain_step_wires dp dn gain_low vdd vss
* taps on the tank nodes beside the drains
xcdp dp vss cparasitic c=3f
xcdn dn vss cparasitic c=3f
.ends gain_step_wires
