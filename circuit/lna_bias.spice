.subckt lna_bias ibias biasp biasn vcas vcm vdd vss
* mirror, 100 ua sets about 3.1 ma in each input device
XM3 ibias ibias vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2
XCmir ibias vss cap_cmim w=36u l=36u

* gate feeds, 10 kohm
XRgp ibias biasp vss rppd w=0.5u l=19u b=0
XRgn ibias biasn vss rppd w=0.5u l=19u b=0

* cascode gates at vdd through an rc filter
XRcas vdd vcas vss rppd w=0.5u l=4u b=0
XCcas vcas vss cap_cmim w=45u l=45u

* vcm divider, about 2 kohm thevenin
* vcm is 0.30 v at tt, 0.27 v at ss (1.08 v) and 0.33 v at ff_cold (1.32 v)
* both rb settle through this source at start-up, (rb + 2 rth)(cc + 6 pf) is about 75 ns
XRtop vdd vcm vss rppd w=1u l=30.8u b=0
XRbot vcm vss vss rppd w=1u l=10.1u b=0
XCvcm vcm vss cap_cmim w=36u l=36u
.ends lna_bias
