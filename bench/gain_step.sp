conversion gain in high and low gain, one record each
.include fixture.spice

* as in the conversion deck
.param fif=20e6
.param pin_dbm=-40
.param emf={sqrt(800e-3*10**(pin_dbm/10))}
vdd vdd 0 {vdd}
iref 0 ibias dc 100u
vsp emfp 0 sin(0 {emf/2} {frf})
vsn emfn 0 sin(0 {-emf/2} {frf})
vemf emf_v 0 {emf}
* against the conversion deck's 1e-4, reltol 3e-4 moved the step by 0.002 db at
* ss_hot and ff_cold, where it is least and largest, and by 0.03 db at tt, where
* the low-gain i/q phase moved by 0.27 deg
.options reltol=3e-4 method=trap klu

.control
set wr_vecnames
set wr_singlescale
save bbip bbin bbqp bbqn emf_v frf_hz flo_hz gain_low vdd
alterparam gain_low=0
reset
tran 5p 70n 0 10p
linearize
let vi = v(bbip) - v(bbin)
let vq = v(bbqp) - v(bbqn)
wrdata gain_high.txt vi vq v(emf_v) v(frf_hz) v(flo_hz) v(gain_low) v(vdd)
alterparam gain_low=1
reset
tran 5p 70n 0 10p
linearize
let vi = v(bbip) - v(bbin)
let vq = v(bbqp) - v(bbqn)
wrdata gain_low.txt vi vq v(emf_v) v(frf_hz) v(flo_hz) v(gain_low) v(vdd)
.endc
.end
