.subckt lna_core gp gn sp sn dp dn vcas vss
* the extracted core is simulated finger by finger, so fingers are few and wide.
* ng=1 with m= keeps the kit's fixed rf gate resistance per finger, as in the layout.
* pre_layout=0 as in the extraction, which carries its own wiring. the kit's
* pre-layout estimate adds about half to the gate capacitance, and the gate-source
* mims in lna.spice centre the match between the two.

* input pair, 72 um in 8 fingers of 9 um
* takes 6.2 ma from the mirror at tt, because 9 um fingers carry more current per um
* than the mirror's 1.6 um ones
XM1p cp gp sp vss sg13_lv_nmos w=9u l=0.13u ng=1 m=8 rfmode=1 pre_layout=0
XM1n cn gn sn vss sg13_lv_nmos w=9u l=0.13u ng=1 m=8 rfmode=1 pre_layout=0

* cascodes, 128 um in 8 fingers of 16 um, wide for m1 headroom at ss_cold
* their gate resistance sits at an ac ground and adds little noise
XM2p dp vcas cp vss sg13_lv_nmos w=16u l=0.13u ng=1 m=8 rfmode=1 pre_layout=0
XM2n dn vcas cn vss sg13_lv_nmos w=16u l=0.13u ng=1 m=8 rfmode=1 pre_layout=0
.ends lna_core
