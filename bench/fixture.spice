.include ../circuit/frontend.spice

* band point and lo
.param frf=5.25e9
.param fif=5e6
.param flo={frf-fif}
.param tlo={1/flo}
.param lo_edge=20p
.param lo_emf=0.894

* four-phase lo, each from 50 ohm
* lo180 and lo270 are inverted copies of lo0 and lo90 rather than delayed ones, so
* that their edges fall on the same computed breakpoints. Delayed copies put two
* breakpoints about 1e-22 s apart after some 5000 periods, and ngspice stopped there.
* A repeated pwl did the same within 70 ns.
.param lo_duty=0.5
vlo0 lo0_pulse 0 pulse({-lo_emf/2} {lo_emf/2} 0 {lo_edge} {lo_edge} {lo_duty*tlo-lo_edge} {tlo})
vlo90 lo90_pulse 0 pulse({-lo_emf/2} {lo_emf/2} {tlo/4} {lo_edge} {lo_edge} {lo_duty*tlo-lo_edge} {tlo})
vlo180 lo180_pulse 0 pulse({lo_emf/2} {-lo_emf/2} 0 {lo_edge} {lo_edge} {lo_duty*tlo-lo_edge} {tlo})
vlo270 lo270_pulse 0 pulse({lo_emf/2} {-lo_emf/2} {tlo/4} {lo_edge} {lo_edge} {lo_duty*tlo-lo_edge} {tlo})

* Each lo port rests at its mean until the first edge, which then swings from the
* mean. From the pulse's own first level, the lo stages' coupling caps took a
* whole-swing step and settled through their bias resistors for several ns, and
* the unequal gate duty of that time leaked the lo to the rf input.
vstart0 lo0_emf lo0_pulse pwl(0 {lo_emf/2} {lo_edge} 0)
vstart90 lo90_emf lo90_pulse pwl(0 {lo_emf/2} {tlo/4} {lo_emf/2} {tlo/4+lo_edge} 0)
vstart180 lo180_emf lo180_pulse pwl(0 {-lo_emf/2} {lo_edge} 0)
vstart270 lo270_emf lo270_pulse pwl(0 {-lo_emf/2} {tlo/4} {-lo_emf/2} {tlo/4+lo_edge} 0)
rlo0 lo0_emf lo0 50
rlo90 lo90_emf lo90 50
rlo180 lo180_emf lo180 50
rlo270 lo270_emf lo270 50

* rf source, 2 x 50 ohm held at 290 k
* ngspice-45 adds tnom to an instance temp in .noise, so -10.15 c gives 290 k
.param rsource=50
rsp emfp rfp {rsource} temp=-10.15
rsn emfn rfn {rsource} temp=-10.15

* mode pins, static cmos levels: receive and high gain unless a bench says otherwise
* A bench that wakes the front end sets asleep=1 and wake to the time at which en rises.
.param asleep=0
.param wake=1
.param gain_low=0
ven en 0 pwl(0 {(1-asleep)*vdd} {wake} {(1-asleep)*vdd} {wake+100p} {vdd})
vgain gain_low 0 {gain_low*vdd}

* i/q phase trim code, static cmos levels, 0 to 63 with 32 at the centre
.param trim_code=32
vtrim0 trim0 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim3 trim3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vtrim4 trim4 0 {vdd*(floor(trim_code/16)-2*floor(trim_code/32))}
vtrim5 trim5 0 {vdd*(floor(trim_code/32)-2*floor(trim_code/64))}

* device under test and its baseband loads
xfe vdd 0 rfp rfn ibias lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn en gain_low
+ trim0 trim1 trim2 trim3 trim4 trim5 frontend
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
