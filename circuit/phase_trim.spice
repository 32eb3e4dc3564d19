* Binary-weighted capacitance on one lo port, each weight switched at its bottom
* plate. With the 50 ohm lo source the load is a delay of about r c, which the
* limiting chain behind the port passes on at any swing.
* Each switch is on while its on pin is high, and its off pin is the complement.
* Each switch gate sits behind about 20 kohm and a mim of four times its overlap,
* because the off plate's swing couples through the overlap onto the code lines,
* which all four banks share.
* An off plate is held from the off pin through a diode-connected nmos a
* threshold below vdd, so the lo swing keeps it above vss, and the hold carries no
* dc in either state. A resistor there would add more fixed capacitance to each
* plate than the small weights switch, and the centre code would no longer
* balance the banks.
.subckt phase_trim lo on0 on1 on2 on3 on4 on5 off0 off1 off2 off3 off4 off5 fixed_on fixed_off vdd vss

* lsb, half a 2 um mim
* The generator draws no mim under 2 x 2 um. The shunt mim halves the switched
* part, and the 2 um switch matches its plate's fixed part to the weights above.
xc0 lo plate0 cap_cmim w=2.035u l=2.035u
xs0 plate0 vss cap_cmim w=2u l=2u
xm0 plate0 gate0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xrg0 on0 gate0 vss rhigh w=0.5u l=7u b=0
xcg0 gate0 vss cap_cmim w=2u l=2u
xh0 off0 off0 plate0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* fixed unit, the same as the lsb
xcf lo platef cap_cmim w=2.035u l=2.035u
xsf platef vss cap_cmim w=2u l=2u
xmf platef fixed_on vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xhf fixed_off fixed_off platef vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* binary weights, two to 32 units
* Squares sized for 2^k units at typical with the perimeter term, and 0.5 um of
* switch a unit, so that every weight has the same r c and the same off ratio.
xc1 lo plate1 cap_cmim w=2.065u l=2.065u
xm1 plate1 gate1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrg1 on1 gate1 vss rhigh w=0.5u l=7u b=0
xcg1 gate1 vss cap_cmim w=2u l=2u
xh1 off1 off1 plate1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1

xc2 lo plate2 cap_cmim w=2.92u l=2.92u
xm2 plate2 gate2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xrg2 on2 gate2 vss rhigh w=0.5u l=7u b=0
xcg2 gate2 vss cap_cmim w=2u l=2u
xh2 off2 off2 plate2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1

xc3 lo plate3 cap_cmim w=4.135u l=4.135u
xm3 plate3 gate3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xrg3 on3 gate3 vss rhigh w=0.5u l=7u b=0
xcg3 gate3 vss cap_cmim w=2u l=2u
xh3 off3 off3 plate3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1

xc4 lo plate4 cap_cmim w=5.77u l=5.77u
xm4 plate4 gate4 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xrg4 on4 gate4 vss rhigh w=0.5u l=7u b=0
xcg4 gate4 vss cap_cmim w=2.85u l=2.85u
xh4 off4 off4 plate4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1

xc5 lo plate5 cap_cmim w=8.155u l=8.155u
xm5 plate5 gate5 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xrg5 on5 gate5 vss rhigh w=0.5u l=7u b=0
xcg5 gate5 vss cap_cmim w=4u l=4u
xh5 off5 off5 plate5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends phase_trim
