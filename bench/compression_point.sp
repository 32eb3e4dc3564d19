input power and gain at one fixed input power, band centre
.include fixture.spice

.param fif=20e6
.param pin_dbm=-40
.param emf={sqrt(800e-3*10**(pin_dbm/10))}
vdd vdd 0 {vdd}
iref 0 ibias dc 100u
vsp emfp 0 sin(0 {emf/2} {frf})
vsn emfn 0 sin(0 {-emf/2} {frf})
vemf emf_v 0 {emf}

* the tolerance, integration and solver of the stepped compression record, so
* that the two compare alike
.options reltol=1e-3 klu method=trap

.control
set wr_vecnames
set wr_singlescale
save bbip bbin emf_v frf_hz flo_hz
tran 5p 200n 0 10p
linearize
let vi = v(bbip) - v(bbin)
wrdata compression_point.txt vi v(emf_v) v(frf_hz) v(flo_hz)
.endc
.end
