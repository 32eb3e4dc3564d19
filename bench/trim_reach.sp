i/q phase trim reach, the conversion record at the centre, lowest and highest codes
.include fixture.spice

.param fif=20e6
.param pin_dbm=-40
.param emf={sqrt(800e-3*10**(pin_dbm/10))}
.csparam supply_level={vdd}
vdd vdd 0 {vdd}
iref 0 ibias dc 100u
vsp emfp 0 sin(0 {emf/2} {frf})
vsn emfn 0 sin(0 {-emf/2} {frf})
vemf emf_v 0 {emf}

* the conversion bench's integration and tolerances
.options method=trap klu reltol=3e-4

* Code 32 from the operating point, then code 0 from 70 ns and code 63 from 160
* ns, each read over one if period after 40 ns, while the plates of the flipped
* weights move between vss and vcm through their 100 kohm holds and the lo chains
* re-centre behind them.
.control
save bbip bbin bbqp bbqn emf_v frf_hz flo_hz
stop when time > 70n
tran 5p 250n 0 10p
alter vtrim5 dc = 0
delete all
stop when time > 160n
resume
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
wrdata trim_reach.txt vi vq v(emf_v) v(frf_hz) v(flo_hz)
.endc
.end
