supply current in sleep, the reference included
.include fixture.spice
.include reference.spice

.param asleep=1
vdd vdd 0 {vdd}
vsp emfp 0 0
vsn emfn 0 0

* The row reads the record with the lo idle, 6 ns from the operating point, over
* its last 20 lo periods. The record with the lo running runs 30 ns, and its last
* 20 periods give the current beside the gates' and outputs' highest level.
.options method=trap klu

.control
set wr_vecnames
set wr_singlescale
save i(vdd) i(vreference) xfe.gate0 xfe.gate90 xfe.gate180 xfe.gate270 bbip bbin bbqp bbqn flo_hz
tran 5p 30n 0 20p
linearize
let current = -i(vdd) + i(vreference)
wrdata sleep_lo.txt current v(xfe.gate0) v(xfe.gate90) v(xfe.gate180) v(xfe.gate270) v(bbip) v(bbin) v(bbqp) v(bbqn) v(flo_hz)
alterparam lo_emf=0
reset
tran 5p 6n 0 20p
linearize
let current = -i(vdd) + i(vreference)
wrdata sleep_idle.txt current v(xfe.gate0) v(xfe.gate90) v(xfe.gate180) v(xfe.gate270) v(bbip) v(bbin) v(bbqp) v(bbqn) v(flo_hz)
.endc
.end
