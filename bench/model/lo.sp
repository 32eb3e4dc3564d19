lo drive of one quad gate pair
.include ../../circuit/lo_amp.spice
.include ../../circuit/lo_amp_wires.spice
.include ../../circuit/lo_driver.spice
.include ../../circuit/lo_driver_wires.spice
.include ../../circuit/mixer_quad.spice

* lo as in the fixture, at the lo of the model runs
.param flo=5.225e9
.param tlo={1/flo}
.param lo_edge=20p
.param lo_emf=0.894
vdd vdd 0 {vdd}
vlo emf 0 pulse({-lo_emf/2} {lo_emf/2} 0 {lo_edge} {lo_edge} {tlo/2-lo_edge} {tlo})
rlo emf lo 50
xamp lo drive vdd vdd 0 lo_amp
xamp_wires lo drive vdd 0 lo_amp_wires
xdriver drive gate vdd vdd 0 lo_driver
xdriver_wires drive gate vdd 0 lo_driver_wires

* two switch gates of a quad at its node voltage
vnode node 0 {vdd/4}
xquad node node gate 0 node node 0 mixer_quad

vflo flo_hz 0 {flo}
vemf lo_emf_v 0 {lo_emf}
vedge lo_edge_s 0 {lo_edge}

.control
set wr_vecnames
set wr_singlescale
save emf gate flo_hz lo_emf_v lo_edge_s
* 20 ns, since the coupled stages of lo_amp_core settle their bias in about
* 10 ns at ss_cold; the fit reads the last three periods
tran 1p 20n 0 2p
linearize
wrdata lo.txt v(emf) v(gate) v(flo_hz) v(lo_emf_v) v(lo_edge_s)
.endc
.end
