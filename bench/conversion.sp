conversion gain, i/q phase and supply current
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

.control
save bbip bbin bbqp bbqn xfe.mp xfe.mn i(vdd) emf_v frf_hz flo_hz
tran 5p 80n 0 10p
linearize
let vi = v(bbip) - v(bbin)
let vq = v(bbqp) - v(bbqn)
let vrf = v(xfe.mp) - v(xfe.mn)
let idd = -i(vdd)
set wr_vecnames
set wr_singlescale
wrdata conversion.txt vi vq vrf idd v(emf_v) v(frf_hz) v(flo_hz)
.endc
.end
