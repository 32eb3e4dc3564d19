* Binary-weighted capacitance on one pair of antiphase lo ports. With each 50 ohm
* lo source the load is a delay of about r c, which the limiting chain behind the
* port passes on at any swing.
* Each weight is a mim from each port to its own bottom plate, and one nmos
* between the two plates, on while its on pin is high. The plates swing in
* antiphase, so the switch sits at a virtual ground and its gate carries no lo.
* Each pair of plates is held through 100 kohm to a line of its own, at vss while
* the weight is on and at the hold pin (vcm) while it is off, so neither resistor
* carries dc. An off plate follows the port's swing about its hold level. Held at
* vdd, it would rise to vdd plus the lo amplitude, 1.9 v at ff_cold with a +3 dbm
* lo, over the off switch's 1.6 v rating; about vcm it stays within 0.3 v of vss
* and under 1 v. The fixed unit's plates hold at fixed_hold, vss where it is on.
.subckt phase_trim lop lon on0 on1 on2 on3 on4 on5 off0 off1 off2 off3 off4 off5 fixed_on fixed_hold hold vss

* lsb, half a 2 um mim
* The generator draws no mim under 2 x 2 um. A shunt mim on each plate halves
* the switched part.
xc0p lop pa0 cap_cmim w=2.07u l=2.07u
xc0n lon pb0 cap_cmim w=2.07u l=2.07u
xs0p pa0 vss cap_cmim w=2u l=2u
xs0n pb0 vss cap_cmim w=2u l=2u
xm0 pa0 on0 pb0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xr0p pa0 line0 vss rhigh w=0.5u l=34u b=0
xr0n pb0 line0 vss rhigh w=0.5u l=34u b=0

* fixed unit, the same as the lsb
xcfp lop paf cap_cmim w=2.07u l=2.07u
xcfn lon pbf cap_cmim w=2.07u l=2.07u
xsfp paf vss cap_cmim w=2u l=2u
xsfn pbf vss cap_cmim w=2u l=2u
xmf paf fixed_on pbf vss sg13_lv_nmos w=1u l=0.13u ng=1
xrfp paf fixed_hold vss rhigh w=0.5u l=34u b=0
xrfn pbf fixed_hold vss rhigh w=0.5u l=34u b=0

* binary weights, two to 32 units
* Squares for 2^k units at typical with the perimeter term, and 0.5 um of switch
* a unit, so that every weight has the same r c.
xc1p lop pa1 cap_cmim w=2.205u l=2.205u
xc1n lon pb1 cap_cmim w=2.205u l=2.205u
xm1 pa1 on1 pb1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xr1p pa1 line1 vss rhigh w=0.5u l=34u b=0
xr1n pb1 line1 vss rhigh w=0.5u l=34u b=0

xc2p lop pa2 cap_cmim w=3.02u l=3.02u
xc2n lon pb2 cap_cmim w=3.02u l=3.02u
xm2 pa2 on2 pb2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xr2p pa2 line2 vss rhigh w=0.5u l=34u b=0
xr2n pb2 line2 vss rhigh w=0.5u l=34u b=0

xc3p lop pa3 cap_cmim w=4.2u l=4.2u
xc3n lon pb3 cap_cmim w=4.2u l=4.2u
xm3 pa3 on3 pb3 vss sg13_lv_nmos w=4u l=0.13u ng=1
xr3p pa3 line3 vss rhigh w=0.5u l=34u b=0
xr3n pb3 line3 vss rhigh w=0.5u l=34u b=0

xc4p lop pa4 cap_cmim w=5.805u l=5.805u
xc4n lon pb4 cap_cmim w=5.805u l=5.805u
xm4 pa4 on4 pb4 vss sg13_lv_nmos w=8u l=0.13u ng=2
xr4p pa4 line4 vss rhigh w=0.5u l=34u b=0
xr4n pb4 line4 vss rhigh w=0.5u l=34u b=0

xc5p lop pa5 cap_cmim w=8.155u l=8.155u
xc5n lon pb5 cap_cmim w=8.155u l=8.155u
xm5 pa5 on5 pb5 vss sg13_lv_nmos w=16u l=0.13u ng=4
xr5p pa5 line5 vss rhigh w=0.5u l=34u b=0
xr5n pb5 line5 vss rhigh w=0.5u l=34u b=0

* hold lines, one a weight
* Each line passes vcm through one nmos while its weight is off and vss through
* the other while it is on. Neither carries dc, so both are minimum size.
xh0 line0 off0 hold vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl0 line0 on0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh1 line1 off1 hold vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl1 line1 on1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh2 line2 off2 hold vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl2 line2 on2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh3 line3 off3 hold vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl3 line3 on3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh4 line4 off4 hold vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl4 line4 on4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh5 line5 off5 hold vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl5 line5 on5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends phase_trim
