receiver start-up from a supply ramp
.include fixture.spice

* 20 mhz if, so that the tone's amplitude is read in 50 ns windows
.param fif=20e6
.param pin_dbm=-40
.param emf={sqrt(800e-3*10**(pin_dbm/10))}
vdd vdd 0 pwl(0 0 100n {vdd})
iref 0 ibias pwl(0 0 100n 100u)
vsp emfp 0 sin(0 {emf/2} {frf})
vsn emfn 0 sin(0 {-emf/2} {frf})

* a looser tolerance than the conversion bench's 1e-4, trapezoidal integration and
* klu run this record faster; at ss_cold they gave the same start-up time as 3e-4
* with gear to 0.01 ns
.options reltol=1e-3 method=trap klu

.control
set wr_vecnames
set wr_singlescale
save bbip bbin vdd xfe.gate0 xfe.gate90 xfe.gate180 xfe.gate270 xfe.mp xfe.mn xfe.vcm frf_hz flo_hz
tran 5p 350n 0 10p
linearize
let vi = v(bbip) - v(bbin)
wrdata startup.txt vi v(vdd) v(xfe.gate0) v(xfe.gate90) v(xfe.gate180) v(xfe.gate270) v(xfe.mp) v(xfe.mn) v(xfe.vcm) v(frf_hz) v(flo_hz)
.endc
.end
