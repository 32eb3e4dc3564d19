lo drive of one quad gate pair, with a q-wired trim bank across its port pair
.include ../../circuit/lo_amp.spice
.include ../../circuit/lo_amp_wires.spice
.include ../../circuit/lo_driver.spice
.include ../../circuit/lo_driver_wires.spice
.include ../../circuit/mixer_quad.spice
.include ../../circuit/phase_trim.spice
.include ../../circuit/phase_trim_wires.spice

* lo as in the fixture, at the lo of the model runs, on a port and its antiphase
.param flo=5.225e9
.param tlo={1/flo}
.param lo_edge=20p
.param lo_emf=0.894
vdd vdd 0 {vdd}
vlo emf 0 pulse({-lo_emf/2} {lo_emf/2} 0 {lo_edge} {lo_edge} {tlo/2-lo_edge} {tlo})
vlon emfn 0 pulse({lo_emf/2} {-lo_emf/2} 0 {lo_edge} {lo_edge} {tlo/2-lo_edge} {tlo})
rlo emf lo 50
rlon emfn lon 50
xamp lo drive vdd vdd 0 lo_amp
xamp_wires lo drive vdd 0 lo_amp_wires
xdriver drive gate vdd vdd 0 lo_driver
xdriver_wires drive gate vdd 0 lo_driver_wires
xampn lon driven vdd vdd 0 lo_amp
xampn_wires lon driven vdd 0 lo_amp_wires
xdrivern driven gaten vdd vdd 0 lo_driver
xdrivern_wires driven gaten vdd 0 lo_driver_wires

* the quad's two gate pairs at its node voltage
vnode node 0 {vdd/4}
xquad node node gate gaten node node 0 mixer_quad

* The bank is differential, so it needs the antiphase port as on lo90 and lo270.
* It is wired as the q bank, on pins at the code and off pins at its complement,
* at the centre code 32 until the deck switches it, and holds its off plates at
* the quad's node voltage, as the front end's banks hold them at vcm.
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {vdd}
vtrimb0 trimb0 0 {vdd}
vtrimb1 trimb1 0 {vdd}
vtrimb2 trimb2 0 {vdd}
vtrimb3 trimb3 0 {vdd}
vtrimb4 trimb4 0 {vdd}
vtrimb5 trimb5 0 0
xtrim lo lon trim0 trim1 trim2 trim3 trim4 trim5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 0 node node 0 phase_trim
xtrim_wires lo vdd 0 phase_trim_wires
xtrimn_wires lon vdd 0 phase_trim_wires

* ends of the centre, lowest and highest codes in the record
.param centre_stop=20n
.param lowest_stop=30n
.param highest_stop=50n
.csparam supply_level={vdd}
.csparam centre_stop={centre_stop}
.csparam lowest_stop={lowest_stop}
.csparam highest_stop={highest_stop}

vflo flo_hz 0 {flo}
vemf lo_emf_v 0 {lo_emf}
vedge lo_edge_s 0 {lo_edge}
vcentre centre_stop_s 0 {centre_stop}
vlowest lowest_stop_s 0 {lowest_stop}
vhighest highest_stop_s 0 {highest_stop}

.control
set wr_vecnames
set wr_singlescale
save emf gate flo_hz lo_emf_v lo_edge_s centre_stop_s lowest_stop_s highest_stop_s

* Code 32 for 20 ns, since the coupled stages of lo_amp_core settle their bias in
* about 10 ns at ss_cold, then code 0 for 10 ns and code 63 for 20 ns, and each fit
* reads the last three periods of its code. After each switch the plates of the
* flipped units move between vss and vcm through their 100 kohm holds: the gate's
* delay lay within 0.002 ps of its final value 10 and 20 ns after the switch to
* code 63 at tt, against a move of 10.4 ps, and within 0.05 and 0.03 ps at
* ss_cold, against 12.5 ps.
stop when time > $&centre_stop
tran 1p $&highest_stop 0 2p
alter vtrim5 dc = 0
alter vtrimb5 dc = $&supply_level
delete all
stop when time > $&lowest_stop
resume
alter vtrim0 dc = $&supply_level
alter vtrim1 dc = $&supply_level
alter vtrim2 dc = $&supply_level
alter vtrim3 dc = $&supply_level
alter vtrim4 dc = $&supply_level
alter vtrim5 dc = $&supply_level
alter vtrimb0 dc = 0
alter vtrimb1 dc = 0
alter vtrimb2 dc = 0
alter vtrimb3 dc = 0
alter vtrimb4 dc = 0
alter vtrimb5 dc = 0
delete all
resume
linearize
wrdata lo.txt v(emf) v(gate) v(flo_hz) v(lo_emf_v) v(lo_edge_s) v(centre_stop_s) v(lowest_stop_s) v(highest_stop_s)
.endc
.end
