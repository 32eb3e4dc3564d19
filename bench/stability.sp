lna two-port stability with the quads held
.include fixture.spice

* open source, so that port 1 is the bare rf input
.param rsource=1e9
vdd vdd 0 {vdd}
iref 0 ibias dc 100u
vsp emfp 0 0
vsn emfn 0 0

* port currents, one excitation at a time
iport1p 0 rfp dc 0 ac 0
iport1n 0 rfn dc 0 ac 0
iport2p 0 xfe.mp dc 0 ac 0
iport2n 0 xfe.mn dc 0 ac 0

* lo_amp self-bias loop, two copies broken between feedback resistor and gate
* copy v takes tian's series voltage and copy i his shunt current, each input
* terminated by 50 ohm and loaded by a driver and one side of a quad
rterm_v loop_in_v 0 50
xloop_v loop_in_v gate_v feedback_v drive_v vdd vdd 0 lo_amp_core
xloop_v_wires loop_in_v drive_v vdd 0 lo_amp_wires
vprobe_v gate_v feedback_v dc 0 ac 0
xloopdriver_v drive_v loopgate_v vdd vdd 0 lo_driver
xloopdriver_v_wires drive_v loopgate_v vdd 0 lo_driver_wires
rterm_i loop_in_i 0 50
xloop_i loop_in_i gate_i feedback_i drive_i vdd vdd 0 lo_amp_core
xloop_i_wires loop_in_i drive_i vdd 0 lo_amp_wires
vprobe_i gate_i feedback_i dc 0 ac 0
iprobe_i 0 gate_i dc 0 ac 0
xloopdriver_i drive_i loopgate_i vdd vdd 0 lo_driver
xloopdriver_i_wires drive_i loopgate_i vdd 0 lo_driver_wires
vloop_vcm loop_vcm 0 0.3
xloopquad loop_inp loop_inn loopgate_v loopgate_i loop_outp loop_outn 0 mixer_quad
rloop_inp loop_inp loop_vcm 2k
rloop_inn loop_inn loop_vcm 2k
rloop_outp loop_outp loop_vcm 20k
rloop_outn loop_outn loop_vcm 20k

.control
set wr_vecnames
set wr_singlescale
alter rhold0 = 50
alter rhold90 = 50
alter rhold180 = 50
alter rhold270 = 50
op

* differential, id = 1
alter iport1p acmag=1
alter iport1n acmag=1
alter iport1n acphase=180
ac dec 20 1e8 2e10
let z11 = v(rfp) - v(rfn)
let z21 = v(xfe.mp) - v(xfe.mn)
wrdata stability_d1.txt z11 z21
alter iport1p acmag=0
alter iport1n acmag=0
alter iport2p acmag=1
alter iport2n acmag=1
alter iport2n acphase=180
ac dec 20 1e8 2e10
let z12 = v(rfp) - v(rfn)
let z22 = v(xfe.mp) - v(xfe.mn)
wrdata stability_d2.txt z12 z22

* common mode, ic = 1
alter iport2p acmag=0
alter iport2n acmag=0
alter iport1p acmag=0.5
alter iport1n acmag=0.5
alter iport1n acphase=0
ac dec 20 1e8 2e10
let z11 = (v(rfp) + v(rfn)) / 2
let z21 = (v(xfe.mp) + v(xfe.mn)) / 2
wrdata stability_c1.txt z11 z21
alter iport1p acmag=0
alter iport1n acmag=0
alter iport2p acmag=0.5
alter iport2n acmag=0.5
alter iport2n acphase=0
ac dec 20 1e8 2e10
let z12 = (v(rfp) + v(rfn)) / 2
let z22 = (v(xfe.mp) + v(xfe.mn)) / 2
wrdata stability_c2.txt z12 z22

* buffer loop
alter iport2p acmag=0
alter iport2n acmag=0
alter vprobe_v acmag=1
alter iprobe_i acmag=1
ac dec 50 1e6 1e11
wrdata stability_loop.txt v(gate_v) i(vprobe_v) v(gate_i) i(vprobe_i)
.endc
.end
