.subckt lna_bias ibias biasp biasn vcas vcm en vdd vss
* en inverted for the sleep devices
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* mirror, 100 ua sets about 3.1 ma in each input device
* The diode connection runs through xmd, which carries no dc current. In sleep xmd
* opens and the reference has no path, so a pmos mirror feeding ibias stops. An
* nmos there would sit under threshold at ss_cold, where the mirror's vgs is 0.72 v
* against a 1.08 v supply. The mirror mim sits on the drain, so that xmd's few
* kohm add a pole above the diode loop's 0.4 grad/s.
XM3 ibias mirror vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2
xmd ibias enb mirror vdd sg13_lv_pmos w=2u l=0.13u ng=1
XCmir ibias vss cap_cmim w=36u l=36u

* sleep pull-down of the mirror gate, about 150 ohm at ss_cold, so that a reference
* still flowing would lift the input gates by 15 mv
xmpd mirror enb vss vss sg13_lv_nmos w=5u l=0.13u ng=1

* 0.18 pf holds the mirror gate at rf, where the gate feeds couple the input
* pair's swing onto it; its pole with xmd lies at about 1 grad/s at ss_cold
xcg mirror vss cap_cmim w=11u l=11u

* gate feeds, 10 kohm
XRgp mirror biasp vss rppd w=0.5u l=19u b=0
XRgn mirror biasn vss rppd w=0.5u l=19u b=0

* cascode gates at vdd through an rc filter
XRcas vdd vcas vss rppd w=0.5u l=4u b=0
XCcas vcas vss cap_cmim w=45u l=45u

* vcm divider, about 2 kohm thevenin, opened at the top in sleep
* vcm is 0.30 v at tt, 0.27 v at ss (1.08 v) and 0.33 v at ff_cold (1.32 v)
* both rb settle through this source at start-up, (rb + 2 rth)(cc + 6 pf) is about 75 ns
* xmv adds about 250 ohm at tt, taken out of xrtop
xmv top enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XRtop top vcm vss rppd w=1u l=29.8u b=0
XRbot vcm vss vss rppd w=1u l=10.1u b=0
XCvcm vcm vss cap_cmim w=36u l=36u
.ends lna_bias
