.subckt mixer_quad inp inn lop lon outp outn vss
* 8 um sets r_on to 150 ohm at tt, 99 at ff_cold and 298 at ss_cold (vcm 0.3 V, gate at vdd)
* to match the tank, not for the lowest r_on
XMa inp lop outp vss sg13_lv_nmos w=8u l=0.13u ng=2
XMb inn lop outn vss sg13_lv_nmos w=8u l=0.13u ng=2
XMc inp lon outn vss sg13_lv_nmos w=8u l=0.13u ng=2
XMd inn lon outp vss sg13_lv_nmos w=8u l=0.13u ng=2
.ends
