.subckt gain_step dp dn gain_low vdd vss
* gain_low inverted for the switch gate
xinvn gateb gain_low vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp gateb gain_low vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* differential shunt across the tank, about 35 ohm at tt
* Its source and drain sit at vdd, so the pmos has the whole supply as overdrive,
* and its midpoint is a virtual ground. Its on-resistance follows the quads' over
* the corners, which holds the step near 16 dB where the tank moves most.
xms dp gateb dn vdd sg13_lv_pmos w=60u l=0.13u ng=6

* The switch's overlap couples the tank swing onto its gate, so the gate is held
* at rf by 0.2 pf and a 4 um pull-up; left to the 1 um pull-up alone it cost
* every transient about a tenth of its cpu time.
xcg gateb vss cap_cmim w=12u l=12u
.ends gain_step
