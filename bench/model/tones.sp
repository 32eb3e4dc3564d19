model of the front end, two tones above the lo
.include ../fixture.spice

.param frf=5.245e9
.param fif=20e6
.param spacing=10e6
.param pin_dbm=-35
.param upper=1
.param settle=30n
.param emf={sqrt(800e-3*10**(pin_dbm/10))}
vdd vdd 0 {vdd}
iref 0 ibias dc 100u
vsp1 emfp tonep sin(0 {emf/2} {frf})
vsp2 tonep 0 sin(0 {upper*emf/2} {frf+spacing})
vsn1 emfn tonen sin(0 {-emf/2} {frf})
vsn2 tonen 0 sin(0 {-upper*emf/2} {frf+spacing})
vemf emf_v 0 {emf}
vspacing spacing_hz 0 {spacing}
vsettle settle_s 0 {settle}

* the model alone, so a looser tolerance than the transistor benches' 1e-4
* halves its time; the products at -80 dBc moved by 0.1 dB
* trapezoidal integration takes about a quarter off the model's runs; the model's
* iip3 moved by 0.017 db and the gain error by 0.006 db at ss_cold, by 0.010 and
* 0.012 db at ff_cold
.options reltol=1e-3 method=trap

.control
set wr_vecnames
set wr_singlescale
op
let stop = v(settle_s) + 1 / v(spacing_hz)
save bbip bbin bbqp bbqn emf_v frf_hz flo_hz spacing_hz settle_s
option interp
tran 10p $&stop 0 2p
let vi = v(bbip) - v(bbin)
let vq = v(bbqp) - v(bbqn)
wrdata tones.txt vi vq v(emf_v) v(frf_hz) v(flo_hz) v(spacing_hz) v(settle_s)
.endc
.end
