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
* In sleep the footers open every stage's only path to vss, so every stage output
* rises to vdd and lo_driver's gate pair stays off, also with the lo running, and
* xmh holds the input nmos gate at vdd.

* input stage, the nmos and the pmos each coupled through 150 fF
* A self-biased inverter near threshold at ss_cold has a gain under 1 at 5.25 GHz.
* Biased apart, the pair carries about 300 uA at every corner and swings near the
* rails from an lo 3 dB weak.
xcn in gate cap_cmim w=10u l=10u
xcp in pgate cap_cmim w=10u l=10u
xmn amp gate foot1 vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp amp pgate vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3

* nmos feedback, about 12 kohm, settles the bias within a few ns
xrf amp feedback vss rhigh w=0.5u l=4u b=0

* pmos gate from a replica at a quarter of the current
xmr rep rep vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xrr rep foot1 vss rppd w=0.5u l=14u b=0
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

* sleep footers, one a stage, each about a quarter of its stage's pull-down
* resistance
* Shared footers couple the stages. One under all three let the later stages'
* currents feed back into the input stage's source, and the self-bias loop's
* phase margin fell to 19 deg; one under the two coupled stages left the loop
* alone but put 5 of the image rejection row's 8 samples under 30 dB.
xmf1 foot1 en vss vss sg13_lv_nmos w=12u l=0.13u ng=2
xmf2 foot2 en vss vss sg13_lv_nmos w=12u l=0.13u ng=2
xmf3 foot3 en vss vss sg13_lv_nmos w=24u l=0.13u ng=3

* sleep hold of the input nmos gate at vdd
* Through the 150 fF the lo would ride on the gate with its whole swing, 2.07 V
* against the substrate at ff_cold with +3 dBm. About 40 ohm at 1.32 V keeps the
* gate within 0.2 V of vdd there; 30 um left 1.55 V, 10 um 1.76 V.
xmh gate en vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10
.ends lo_amp_core
