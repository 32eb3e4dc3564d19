* lo_amp and lo_driver invert four times in all, so a quad gate is high while its lo phase is high.
* gate driver for two 8 um switch gates, DC-coupled so that a held input holds its switches
* The pmos at 14 um centres the duty at tt (49.3 % with the sleep footers); 48.4 % at ff_cold, 51.7 % at ss_cold.
.subckt lo_driver in out en vdd vss
xmn out in vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xmp out in vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7

* sleep hold: the input at vdd holds the gate pair off, with no crowbar current
* lo_amp_core's last stage has no pull-down path in sleep, so this one fights nothing
xmh in en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends lo_driver
