.subckt lna_core gp gn sp sn dp dn vcas vss
* the kit's rf model puts a fixed rgo of 40 ohm in each instance whatever ng is,
* while the extracted core is simulated finger by finger. m= on the kit device
* stands in for that split and keeps the gate resistance near 6 ohm.

* input pair, 96 um in 48 fingers of 2 um
XM1p cp gp sp vss sg13_lv_nmos w=12u l=0.13u ng=6 m=8 rfmode=1
XM1n cn gn sn vss sg13_lv_nmos w=12u l=0.13u ng=6 m=8 rfmode=1

* cascodes, 128 um, wide for m1 headroom at ss_cold
XM2p dp vcas cp vss sg13_lv_nmos w=16u l=0.13u ng=8 m=8 rfmode=1
XM2n dn vcas cn vss sg13_lv_nmos w=16u l=0.13u ng=8 m=8 rfmode=1
.ends lna_core
