whole chain on transistors, two tones 20 and 30 mhz above the lo
.include ../fixture.spice

* lo at 5.225 ghz, tones at 5.245 and 5.255 ghz about band centre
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

* trapezoidal integration; against gear the gain at ss_cold moved by 0.007 db and
* the model's iip3 by 0.001 db, and klu moved neither
* reltol 3e-4, the conversion bench's, instead of 1e-4 takes about a seventh off
* the bench; at ss_cold the gain moved by 0.003 db and the transistors' im3 by
* 0.22 db (iip3 by 0.11 db), and the model's figures not at all
.options method=trap klu reltol=3e-4

.control
set wr_vecnames
set wr_singlescale
op
let stop = v(settle_s) + 1 / v(spacing_hz)
save bbip bbin bbqp bbqn emf_v frf_hz flo_hz spacing_hz

* 30 ns to settle, then one period of the spacing, 100 ns at 10 mhz
tran 5p $&stop 0 10p
linearize
let vi = v(bbip) - v(bbin)
let vq = v(bbqp) - v(bbqn)
wrdata chain.txt vi vq v(emf_v) v(frf_hz) v(flo_hz) v(spacing_hz)
.endc
.end
