* lo_amp and lo_driver invert four times in all, so a quad gate is high while its lo phase is high.
.subckt lo_driver in out vdd vss

* first stage, fanout about 1.5 so every edge ends inside a half period at ss_cold
xmn1 stage1 in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp1 stage1 in vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

* second stage
xmn2 stage2 stage1 vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xmp2 stage2 stage1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6

* gate driver for two 8 um switch gates
* The pmos is held to 14 um, which centres the duty on the quad load. The full
* 16 um left it about 2 % high at ss_cold.
xmn3 out stage2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xmp3 out stage2 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7
.ends lo_driver
