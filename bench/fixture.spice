.include ../circuit/frontend.spice

* band point and lo
.param frf=5.25e9
.param fif=5e6
.param flo={frf-fif}
.param tlo={1/flo}
.param lo_edge=20p
.param lo_emf=0.894

* four-phase lo, each from 50 ohm
* Each trapezoid starts from its mean halfway up a rising edge. Started from its
* low level, the coupling caps of the lo stages took a half-swing step and settled
* through their bias resistors for several ns, and the unequal gate duty of that
* time leaked the lo to the rf input.
* lo180 and lo270 are inverted copies of lo0 and lo90 rather than delayed ones, so
* that their edges fall on the same computed breakpoints. Delayed copies put two
* breakpoints about 1e-22 s apart after some 5000 periods, and ngspice stopped there.
.param lo_duty=0.5
.param lo_high={lo_duty*tlo}
vlo0 lo0_emf 0 pwl(0 0 {lo_edge/2} {lo_emf/2} {lo_high-lo_edge/2} {lo_emf/2} {lo_high+lo_edge/2} {-lo_emf/2}
+ {tlo-lo_edge/2} {-lo_emf/2} {tlo} 0) r=0
vlo90 lo90_emf 0 pwl(0 0 {lo_edge/2} {lo_emf/2} {lo_high-lo_edge/2} {lo_emf/2} {lo_high+lo_edge/2} {-lo_emf/2}
+ {tlo-lo_edge/2} {-lo_emf/2} {tlo} 0) r=0 td={tlo/4}
vlo180 lo180_emf 0 pwl(0 0 {lo_edge/2} {-lo_emf/2} {lo_high-lo_edge/2} {-lo_emf/2} {lo_high+lo_edge/2} {lo_emf/2}
+ {tlo-lo_edge/2} {lo_emf/2} {tlo} 0) r=0
vlo270 lo270_emf 0 pwl(0 0 {lo_edge/2} {-lo_emf/2} {lo_high-lo_edge/2} {-lo_emf/2} {lo_high+lo_edge/2} {lo_emf/2}
+ {tlo-lo_edge/2} {lo_emf/2} {tlo} 0) r=0 td={tlo/4}
rlo0 lo0_emf lo0 50
rlo90 lo90_emf lo90 50
rlo180 lo180_emf lo180 50
rlo270 lo270_emf lo270 50

* rf source, 2 x 50 ohm held at 290 k
* ngspice-45 adds tnom to an instance temp in .noise, so -10.15 c gives 290 k
.param rsource=50
rsp emfp rfp {rsource} temp=-10.15
rsn emfn rfn {rsource} temp=-10.15

* device under test and its baseband loads
xfe vdd 0 rfp rfn ibias lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn frontend
xload_ip bbip 0 cap_cmim w=44.72u l=44.72u
xload_in bbin 0 cap_cmim w=44.72u l=44.72u
xload_qp bbqp 0 cap_cmim w=44.72u l=44.72u
xload_qn bbqn 0 cap_cmim w=44.72u l=44.72u

* figures that the measurement scripts read back
vfrf frf_hz 0 {frf}
vflo flo_hz 0 {flo}

* quad hold, open unless a bench lowers rhold
.param rhold=1e12
vhold_high hold_high 0 {vdd}
vhold_low hold_low 0 0
* lo_driver inverts, so a low input holds its pair of switches on
rhold0 xfe.drive0 hold_low {rhold}
rhold90 xfe.drive90 hold_low {rhold}
rhold180 xfe.drive180 hold_high {rhold}
rhold270 xfe.drive270 hold_high {rhold}
