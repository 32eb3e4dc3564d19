input pair compression with the quads held and the tank shunted
.include ../fixture.spice

* A 25 ohm bench resistor across the drains keeps their swing small, so that the
* drain pair's fundamental follows the input pair's own current. Each step is read
* over its last 10 ns.
.param pin_dbm=-30
.param emf={sqrt(800e-3*10**(pin_dbm/10))}
.param rshunt=25
.param step=30n
vdd vdd 0 {vdd}
iref 0 ibias dc 100u
* steps at -30 -20 -16 -14 -12 -10 -8 -6 -4 dbm
venvelope envelope 0 pwl(0 1 {step} 1 {step+0.5n} 3.162 {2*step} 3.162 {2*step+0.5n} 5.012 {3*step} 5.012
+ {3*step+0.5n} 6.310 {4*step} 6.310 {4*step+0.5n} 7.943 {5*step} 7.943 {5*step+0.5n} 10 {6*step} 10
+ {6*step+0.5n} 12.59 {7*step} 12.59 {7*step+0.5n} 15.85 {8*step} 15.85 {8*step+0.5n} 19.95 {9*step} 19.95)
bsp emfp 0 v={emf/2}*v(envelope)*sin({2*pi*frf}*time)
bsn emfn 0 v={-emf/2}*v(envelope)*sin({2*pi*frf}*time)
rshunt xfe.xlna.dp xfe.xlna.dn {rshunt}
vemf emf_v 0 {emf}
.options reltol=1e-3 method=trap
.control
alter rhold0 = 50
alter rhold90 = 50
alter rhold180 = 50
alter rhold270 = 50
save xfe.xlna.dp xfe.xlna.dn envelope emf_v frf_hz
tran 2p 270n 0 5p
linearize
let vd = v(xfe.xlna.dp) - v(xfe.xlna.dn)
set wr_vecnames
set wr_singlescale
wrdata pair.txt vd v(envelope) v(emf_v) v(frf_hz)
.endc
.end
