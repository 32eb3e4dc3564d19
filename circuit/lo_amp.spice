.subckt lo_amp in out en vdd vss
xcore in gate gate out en vdd vss lo_amp_core
.ends lo_amp

* The feedback resistor of the input stage ends on a port of its own, so that the
* block bench can break its self-bias loop there with a probe. lo_amp ties it back
* to the gate.
* Three inversions: a class-a input stage, then two ac-coupled self-biased
* inverters. Each coupled stage sits at its own trip point, so the trip-point
* offsets between stages no longer shift the edges.
.subckt lo_amp_core in gate feedback out en vdd vss
* In sleep the header opens the input stage's path from vdd and the footers the
* coupled stages' paths to vss. The input stage's drain and gate then sit at vss
* and every later stage output at vdd, so lo_driver's gate pair stays off, also
* with the lo running.

* input stage, the nmos and the pmos each coupled through 150 fF
* A self-biased inverter near threshold at ss_cold has a gain under 1 at 5.25 GHz.
* Biased apart, the pair carries about 300 uA at every corner and swings near the
* rails from an lo 3 dB weak.
xcn in gate cap_cmim w=10u l=10u
xcp in pgate cap_cmim w=10u l=10u
xmn amp gate vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp amp pgate top top sg13_lv_pmos w=6u l=0.13u ng=3

* nmos feedback, about 12 kohm, settles the bias within a few ns
xrf amp feedback vss rhigh w=0.5u l=4u b=0

* pmos gate from a replica at a quarter of the current
xmr rep rep top top sg13_lv_pmos w=1.5u l=0.13u ng=1
xrr rep vss vss rppd w=0.5u l=14u b=0
xrp rep pgate vss rhigh w=0.5u l=7u b=0

* second stage, ac-coupled, self-biased; it re-centres the first stage's output
* The 0.2 um length gives 2.3 times the gate area of a minimum 3 um device against
* mismatch. At 3 um and 0.26 um its slower edges into the next stage lowered the
* input P1dB at ss_cold by 3 dB.
xcb amp bgate cap_cmim w=10u l=10u
xmbn mid bgate foot2 vss sg13_lv_nmos w=4.5u l=0.2u ng=2
xmbp mid bgate vdd vdd sg13_lv_pmos w=9u l=0.2u ng=3
xrb mid bgate vss rhigh w=0.5u l=4u b=0

* third stage, ac-coupled through 290 fF, about eight times its input
* DC-coupled here, the second stage's trip point against this one's set most of
* the i/q skew under mismatch.
xc2 mid g2 cap_cmim w=14u l=14u
xmn2 out g2 foot3 vss sg13_lv_nmos w=6u l=0.13u ng=3
xmp2 out g2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
xr2 out g2 vss rhigh w=0.5u l=4u b=0

* sleep footers of the coupled stages, each about a quarter of its stage's
* pull-down resistance
* Shared footers couple the stages. One under all three let the later stages'
* currents feed back into the input stage's source, and the self-bias loop's
* phase margin fell to 19 deg; one under the two coupled stages left the loop
* alone but put 5 of the image rejection row's 8 samples under 30 dB.
xmf2 foot2 en vss vss sg13_lv_nmos w=12u l=0.13u ng=2
xmf3 foot3 en vss vss sg13_lv_nmos w=24u l=0.13u ng=3

* sleep header of the input stage and its replica, about the resistance of the
* 12 um footer that it replaces, the pmos and the replica in its own n-well
* A footer here left the drain and, through the feedback, the gate at vdd in sleep,
* where the lo rode on the gate up to 2.07 V against the substrate at ff_cold with
* +3 dBm. Pulled to vss by the nmos, the gate swings about vss; the n-well goes
* with the header's drain, which xmtd holds at vss, so the pmos gate swings about
* its own bulk.
xmt top enb vdd vdd sg13_lv_pmos w=30u l=0.13u ng=6
xmtd top enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmin enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmip enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends lo_amp_core
