operating point of the whole front end with the lo idle, in receive and in sleep
.include fixture.spice
.include reference.spice
.param reference_current=0

vdd vdd 0 {vdd}
iref 0 ibias dc 100u
vsp emfp 0 0
vsn emfn 0 0

.control
op
let idd = -1e3*i(vdd)
let vcm = v(xfe.vcm)
let offsets = vector(4)
let offsets[0] = abs(v(bbip) - vcm)
let offsets[1] = abs(v(bbin) - vcm)
let offsets[2] = abs(v(bbqp) - vcm)
let offsets[3] = abs(v(bbqn) - vcm)
let bb_offset = 1e3*vecmax(offsets)
let vds = v(xfe.xlna.xcore.cp) - v(xfe.xlna.sp)
echo "idd_ma = $&idd"
echo "vcm_v = $&vcm"
echo "drive_v = $&v(xfe.drive0)"
echo "gate_v = $&v(xfe.gate0)"
echo "bb_offset_mv = $&bb_offset"
echo "vds_m1_v = $&vds"

* sleep, fed by the pmos mirror, since the reference has no path in sleep
alterparam asleep=1
alterparam reference_current=100u
reset
alter iref dc=0
op
let sleep_current = 1e6*(-i(vdd) + i(vreference))
let sleep_gate = v(xfe.gate0)
echo "sleep_ua = $&sleep_current"
echo "sleep_gate_v = $&sleep_gate"
echo "sleep_vcm_v = $&v(xfe.vcm)"
.endc
.end
