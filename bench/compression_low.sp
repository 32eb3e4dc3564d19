input compression in low gain at band centre, one stepped record
.include fixture.spice

* 20 mhz if, 40 ns settling at -30 dbm, then steps at -30 -12 -6 -3 dbm
* The step at -12 dbm shows the gain at the row's limit; without it p1db moved by
* 0.002 db at ss_hot.
.param gain_low=1
.param fif=20e6
.param pin_dbm=-30
.param emf={sqrt(800e-3*10**(pin_dbm/10))}
.param step=60n
.param settle=40n
vdd vdd 0 {vdd}
iref 0 ibias dc 100u
venvelope envelope 0 pwl(0 1 {settle+step} 1 {settle+step+1n} 7.943 {settle+2*step} 7.943
+ {settle+2*step+1n} 15.85 {settle+3*step} 15.85 {settle+3*step+1n} 22.39 {settle+4*step} 22.39)
bsp emfp 0 v={emf/2}*v(envelope)*sin({2*pi*frf}*time)
bsn emfn 0 v={-emf/2}*v(envelope)*sin({2*pi*frf}*time)
vemf emf_v 0 {emf}
vstep step_s 0 {step}
vsettle settle_s 0 {settle}

* At reltol 1e-3, the high-gain deck's, the input pair driven past -6 dbm stopped
* on a time step too small at ss_cold and tt; 3e-4 with trapezoidal integration
* runs through and read p1db within 0.05 db of 1e-4 at ss_hot.
* klu takes a fifth off; p1db and the small-signal gain did not move at ss_hot
.options reltol=3e-4 method=trap klu

.control
set wr_vecnames
set wr_singlescale
save bbip bbin envelope emf_v step_s settle_s frf_hz flo_hz
tran 5p 280n 0 10p
linearize
let vi = v(bbip) - v(bbin)
wrdata compression.txt vi v(envelope) v(emf_v) v(step_s) v(settle_s) v(frf_hz) v(flo_hz)
.endc
.end
