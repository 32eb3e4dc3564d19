whole chain on transistors, i/q phase at the lowest and highest trim codes
.include ../fixture.spice

* one tone 40 mhz above the lo at band centre, so that a period of the difference
* takes 25 ns
.param fif=40e6
.param pin_dbm=-40
.param emf={sqrt(800e-3*10**(pin_dbm/10))}
.param trim_code=0
vdd vdd 0 {vdd}
iref 0 ibias dc 100u
vsp emfp 0 sin(0 {emf/2} {frf})
vsn emfn 0 sin(0 {-emf/2} {frf})
vemf emf_v 0 {emf}

* Code 0 from the operating point, read over one period of the difference after
* 20 ns, then code 63, read 15 ns after the switch, while the plates of the
* flipped units move between vss and vcm through their holds.
.param lowest_start=20n
.param highest_start={lowest_start+1/fif+15n}
.csparam supply_level={vdd}
.csparam switch_time={lowest_start+1/fif}
.csparam stop_time={highest_start+1/fif}
vlowest lowest_start_s 0 {lowest_start}
vhighest highest_start_s 0 {highest_start}

* the conversion bench's integration and tolerances
.options method=trap klu reltol=3e-4

.control
save bbip bbin bbqp bbqn emf_v frf_hz flo_hz lowest_start_s highest_start_s
stop when time > $&switch_time
tran 5p $&stop_time 0 10p
alter vtrim0 dc = $&supply_level
alter vtrim1 dc = $&supply_level
alter vtrim2 dc = $&supply_level
alter vtrim3 dc = $&supply_level
alter vtrim4 dc = $&supply_level
alter vtrim5 dc = $&supply_level
delete all
resume
linearize
let vi = v(bbip) - v(bbin)
let vq = v(bbqp) - v(bbqn)
set wr_vecnames
set wr_singlescale
wrdata phase.txt vi vq v(emf_v) v(frf_hz) v(flo_hz) v(lowest_start_s) v(highest_start_s)
.endc
.end
