lo buffer block bench
.include ../../circuit/lo_amp.spice
.include ../../circuit/lo_driver.spice
.include ../../circuit/lo_amp_wires.spice
.include ../../circuit/lo_driver_wires.spice
.include ../../circuit/mixer_quad.spice

.param flo=5.245e9
.param periods=10
* ramp=1 turns on the supply as a 100 ns ramp from 0 and moves the window past it
.param ramp=0
* the coupled stages of lo_amp_core settle their bias in about 10 ns at ss_cold
.param settle={20n + ramp*105n}

vdd vdd 0 {vdd}
vramp vdd supply pwl(0 {ramp*vdd} 100n 0)

* lo sources, 0 dbm behind 50 ohm, lop and lon in antiphase
* each trapezoid starts from its mean, so the coupling caps hold their final charge from the operating point
vlop emf_p 0 pwl(0 0 10p 0.447 {0.5/flo - 10p} 0.447 {0.5/flo + 10p} -0.447 {1/flo - 10p} -0.447 {1/flo + 10p} 0.447) r=10p
vlon emf_n 0 pwl(0 0 10p -0.447 {0.5/flo - 10p} -0.447 {0.5/flo + 10p} 0.447 {1/flo - 10p} 0.447 {1/flo + 10p} -0.447) r=10p
rsource_p emf_p lo_p 50
rsource_n emf_n lo_n 50

* measured buffer, its supply current through vsense
vsense supply supply_p 0
xamp_p lo_p drive_p supply_p supply_p 0 lo_amp
xamp_p_wires lo_p drive_p supply_p 0 lo_amp_wires
xdriver_p drive_p gate_p supply_p supply_p 0 lo_driver
xdriver_p_wires drive_p gate_p supply_p 0 lo_driver_wires

* antiphase buffer on lon
xamp_n lo_n drive_n supply supply 0 lo_amp
xamp_n_wires lo_n drive_n supply 0 lo_amp_wires
xdriver_n drive_n gate_n supply supply 0 lo_driver
xdriver_n_wires drive_n gate_n supply 0 lo_driver_wires

* quad load, signal nodes held near vcm
vcm vcm 0 0.3
xquad inp inn gate_p gate_n outp outn 0 mixer_quad
rinp inp vcm 2k
rinn inn vcm 2k
routp outp vcm 20k
routn outn vcm 20k
xcoutp outp 0 cap_cmim w=44.7u l=44.7u
xcoutn outn 0 cap_cmim w=44.7u l=44.7u

* loop probe
* Two copies of the lo_amp loop are broken between the feedback resistor and the gate,
* each with its input terminated by 50 ohm and a driver and quad as load. Copy v injects
* a series voltage and copy i a shunt current, and Tian's formula combines the two ac
* runs into the exact loop gain while the dc operating point stays as it is.
rterm_v lo_v 0 50
xloop_v lo_v gate_v feedback_v drive_v supply supply 0 lo_amp_core
vprobe_v gate_v feedback_v dc 0 ac 1
xloop_v_wires lo_v drive_v supply 0 lo_amp_wires
xloopdriver_v drive_v loopgate_v supply supply 0 lo_driver
xloopdriver_v_wires drive_v loopgate_v supply 0 lo_driver_wires

rterm_i lo_i 0 50
xloop_i lo_i gate_i feedback_i drive_i supply supply 0 lo_amp_core
vprobe_i gate_i feedback_i dc 0 ac 0
iprobe_i 0 gate_i dc 0 ac 1
xloop_i_wires lo_i drive_i supply 0 lo_amp_wires
xloopdriver_i drive_i loopgate_i supply supply 0 lo_driver
xloopdriver_i_wires drive_i loopgate_i supply 0 lo_driver_wires

xloopquad loopinp loopinn loopgate_v loopgate_i loopoutp loopoutn 0 mixer_quad
rloopinp loopinp vcm 2k
rloopinn loopinn vcm 2k
rloopoutp loopoutp vcm 20k
rloopoutn loopoutn vcm 20k

* settings read back in the control block
vperiod period 0 {1/flo}
vsettle settle_time 0 {settle}
vperiods period_count 0 {periods}
vrampflag ramp_flag 0 {ramp}

.control
set num_threads=1
op
let tper = v(period)
let t1 = v(settle_time)
let t2 = t1 + v(period_count)*tper
let tstop = t2 + 10p
let vhalf = v(vdd)/2
let v10 = 0.1*v(vdd)
let v90 = 0.9*v(vdd)
let ramped = v(ramp_flag)
set t1 = $&t1
set t2 = $&t2
set tstop = $&tstop
set vhalf = $&vhalf
set v10 = $&v10
set v90 = $&v90
set ramped = $&ramped
set tper = $&tper

save v(gate_p) v(xamp_p.gate) i(vsense) v(gate_v) v(gate_i) i(vprobe_v) i(vprobe_i)
tran 1p $tstop 0 1p

* supply current and swings
let idd = 1
meas tran idd avg i(vsense) from=$t1 to=$t2
let idd_ma = 1e3*idd
let vmax = -1
let vmin = 9
let vinpp = -1
meas tran vmax max v(gate_p) from=$t1 to=$t2
meas tran vmin min v(gate_p) from=$t1 to=$t2
meas tran vinpp pp v(xamp_p.gate) from=$t1 to=$t2
let swing_v = vmax - vmin

* edges, the first full edge after the settling time
let t10r = -1
let t90r = -1
let t90f = -1
let t10f = -1
meas tran t10r when v(gate_p)=$v10 rise=1 td=$t1
meas tran t90r when v(gate_p)=$v90 rise=1 td=$&t10r
meas tran t90f when v(gate_p)=$v90 fall=1 td=$t1
meas tran t10f when v(gate_p)=$v10 fall=1 td=$&t90f
let tr_ps = 1e12*(t90r - t10r)
let tf_ps = 1e12*(t10f - t90f)

let edges_found = (t10r gt $t1) & (t90r gt t10r) & (t90f gt $t1) & (t10f gt t90f) & (vinpp ge 0)
set edges_found = $&edges_found
set idd_ma = $&idd_ma
set swing_v = $&swing_v
set tr_ps = $&tr_ps
set tf_ps = $&tf_ps
set vinpp = $&vinpp

* duty on a uniform grid
linearize v(gate_p)
let high = v(gate_p) gt $vhalf
let duty = -1
meas tran duty avg high from=$t1 to=$t2
let duty_pct = 100*duty

if $edges_found & (duty ge 0)
  echo "idd_ma = $idd_ma"
  echo "swing_v = $swing_v"
  echo "duty_pct = $&duty_pct"
  echo "tr_ps = $tr_ps"
  echo "tf_ps = $tf_ps"
  echo "vin_pp_v = $vinpp"
else
  echo "error: a driver output measure found no edge"
end

* ready time after the supply ramp: the start of the period after the last one that misses swing or duty
if $ramped gt 0.5
  let step = time[1] - time[0]
  let count = floor($t2/$tper) - 1
  let lastbad = -1
  let index = 0
  while index lt count
    let first = floor(index*$tper/step)
    let last = floor((index + 1)*$tper/step) - 1
    let span = vecmax(v(gate_p)[$&first,$&last]) - vecmin(v(gate_p)[$&first,$&last])
    let fraction = mean(high[$&first,$&last])
    if (span lt $v90) | (fraction lt 0.45) | (fraction gt 0.55)
      let lastbad = index
    end
    let index = index + 1
  end
  let ready_ns = 1e9*(lastbad + 1)*$tper
  echo "ready_ns = $&ready_ns"
end

* loop gain, only from the normal operating point
if $ramped lt 0.5
  ac dec 50 1meg 100g
  let loop = -1/(1-1/(2*(i(vprobe_v)*v(gate_i)-v(gate_v)*i(vprobe_i))+v(gate_v)+i(vprobe_i)))
  let loopmag = mag(loop)
  let loopphase = 180/pi*cph(loop)
  let gain0 = loopmag[0]
  let unity = -1
  meas ac unity when loopmag=1 fall=1
  if unity gt 0
    meas ac phaseu find loopphase at=$&unity
    let pm_deg = 180 + phaseu
    let ugf_mhz = unity/1e6
    echo "pm_deg = $&pm_deg"
    echo "loop_ugf_mhz = $&ugf_mhz"
    echo "loop_gain_dc = $&gain0"
  else
    echo "error: the loop gain never falls through 1"
  end
end
.endc
.end
