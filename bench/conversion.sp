conversion gain, i/q phase, supply current and quad gate timing
.include fixture.spice

* 20 mhz if, so that one if period is a 50 ns window
.param fif=20e6

.param pin_dbm=-40
.param emf={sqrt(800e-3*10**(pin_dbm/10))}
vdd vdd 0 {vdd}
iref 0 ibias dc 100u
vsp emfp 0 sin(0 {emf/2} {frf})
vsn emfn 0 sin(0 {-emf/2} {frf})
vemf emf_v 0 {emf}

* trapezoidal integration runs the record about a seventh faster than gear; at
* band centre the gains moved by at most 0.01 db at the four corners and the
* image rejection of the eight samples by at most 0.5 db
* klu takes another quarter off; the gains moved by under 0.001 db at tt and ff_cold
* reltol 3e-4 instead of 1e-4 takes off about a quarter more: the gain moved by
* 0.005 db at tt and 0.06 db at ff_cold and 5.15 ghz, and the four samples under
* 40 db of image rejection by at most 0.4 db
.options method=trap klu reltol=3e-4

.control
save bbip bbin bbqp bbqn xfe.mp xfe.mn i(vdd) emf_v frf_hz flo_hz vdd xfe.gate0 xfe.gate90 xfe.gate180 xfe.gate270
* stage outputs of each lo chain for the edge trace
save xfe.xamp0.xcore.amp xfe.xamp90.xcore.amp xfe.xamp180.xcore.amp xfe.xamp270.xcore.amp
save xfe.xamp0.xcore.mid xfe.xamp90.xcore.mid xfe.xamp180.xcore.mid xfe.xamp270.xcore.mid
save xfe.drive0 xfe.drive90 xfe.drive180 xfe.drive270
tran 5p 70n 0 10p
linearize
let vi = v(bbip) - v(bbin)
let vq = v(bbqp) - v(bbqn)
let vrf = v(xfe.mp) - v(xfe.mn)
let idd = -i(vdd)
let supply = v(vdd)
let gate0 = v(xfe.gate0)
let gate90 = v(xfe.gate90)
let gate180 = v(xfe.gate180)
let gate270 = v(xfe.gate270)
let amp0 = v(xfe.xamp0.xcore.amp)
let amp90 = v(xfe.xamp90.xcore.amp)
let amp180 = v(xfe.xamp180.xcore.amp)
let amp270 = v(xfe.xamp270.xcore.amp)
let mid0 = v(xfe.xamp0.xcore.mid)
let mid90 = v(xfe.xamp90.xcore.mid)
let mid180 = v(xfe.xamp180.xcore.mid)
let mid270 = v(xfe.xamp270.xcore.mid)
let drive0 = v(xfe.drive0)
let drive90 = v(xfe.drive90)
let drive180 = v(xfe.drive180)
let drive270 = v(xfe.drive270)
set wr_vecnames
set wr_singlescale
wrdata conversion.txt vi vq vrf idd v(emf_v) v(frf_hz) v(flo_hz) supply gate0 gate90 gate180 gate270 amp0 amp90 amp180 amp270 mid0 mid90 mid180 mid270 drive0 drive90 drive180 drive270
.endc
.end
