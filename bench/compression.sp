input compression at band centre, one stepped record
.include fixture.spice

* 20 mhz if, so that each power step needs only 50 ns of record
.param fif=20e6
.param pin_dbm=-40
.param emf={sqrt(800e-3*10**(pin_dbm/10))}
.param step=60n
.param settle=20n
vdd vdd 0 {vdd}
iref 0 ibias dc 100u

* settling at -40 dbm, then steps at -40 -21 -18 -15 -12 -9 dbm
* 20 ns of settling, the conversion bench's, instead of 40 ns moved p1db by
* 0.023 db at ss_cold and 0.002 db at ff_cold
* The gain falls 1 db before -9 dbm at every corner (-10.3 dbm at ff_cold, the
* highest), so a -6 dbm step adds nothing; the post fails on a record that never
* falls 1 db.
venvelope envelope 0 pwl(0 1 {settle+step} 1 {settle+step+1n} 8.913 {settle+2*step} 8.913
+ {settle+2*step+1n} 12.59 {settle+3*step} 12.59 {settle+3*step+1n} 17.78 {settle+4*step} 17.78
+ {settle+4*step+1n} 25.12 {settle+5*step} 25.12 {settle+5*step+1n} 35.48 {settle+6*step} 35.48)
bsp emfp 0 v={emf/2}*v(envelope)*sin({2*pi*frf}*time)
bsn emfn 0 v={-emf/2}*v(envelope)*sin({2*pi*frf}*time)
vemf emf_v 0 {emf}
vstep step_s 0 {step}
vsettle settle_s 0 {settle}

* a looser tolerance than signoff's 1e-4 runs this record faster; against 3e-4
* p1db moved by 0.08 db at ss_cold
* Trapezoidal integration and klu take about two fifths off against gear and
* sparse. Gear at this tolerance read the small-signal gain 0.17 db under the
* conversion bench's 15.05 db at tt, trapezoidal integration 15.05 db, and
* p1db moved from -12.79 to -13.10 dbm there and by under 0.06 db at the other
* corners. With a -6 dbm step, trapezoidal integration stopped on a time step too
* small in that step at ss_cold and ff_cold. The model bench runs this deck on the
* model with sparse, since there klu stopped on a time step too small within 50 ps.
.options reltol=1e-3 klu method=trap

.control
set wr_vecnames
set wr_singlescale
save bbip bbin envelope emf_v step_s settle_s frf_hz flo_hz
tran 5p 380n 0 10p
linearize
let vi = v(bbip) - v(bbin)
wrdata compression.txt vi v(envelope) v(emf_v) v(step_s) v(settle_s) v(frf_hz) v(flo_hz)
.endc
.end
