i/q phase trim sweep, the quad gates at every code in one record
.include ../fixture.spice

* the lo of the conversion and trim_reach records, no rf signal
.param fif=20e6
vdd vdd 0 {vdd}
iref 0 ibias dc 100u
vsp emfp 0 0
vsn emfn 0 0

* code schedule
* Code 0 from the operating point, read after lead; each later code switched in
* at the end of the window before, and read after settle over periods lo periods.
.param lead=20n
.param settle=2n
.param periods=4
.csparam supply_level={vdd}
.csparam lead_s={lead}
.csparam settle_s={settle}
.csparam window_s={periods*tlo}
vlead lead_time 0 {lead}
vsettle settle_time 0 {settle}
vperiods period_count 0 {periods}

* the conversion bench's integration and tolerances
.options method=trap klu reltol=3e-4

.control
set num_threads=1
save xfe.gate0 xfe.gate90 xfe.gate180 xfe.gate270 vdd flo_hz lead_time settle_time period_count
let dwell = settle_s + window_s
let tstop = lead_s + 63 * dwell + window_s + 10p
let code = 0
while code < 64
  let level = (floor(const.code / 1) - 2 * floor(const.code / 2)) * supply_level
  alter vtrim0 dc = $&level
  let level = (floor(const.code / 2) - 2 * floor(const.code / 4)) * supply_level
  alter vtrim1 dc = $&level
  let level = (floor(const.code / 4) - 2 * floor(const.code / 8)) * supply_level
  alter vtrim2 dc = $&level
  let level = (floor(const.code / 8) - 2 * floor(const.code / 16)) * supply_level
  alter vtrim3 dc = $&level
  let level = (floor(const.code / 16) - 2 * floor(const.code / 32)) * supply_level
  alter vtrim4 dc = $&level
  let level = (floor(const.code / 32) - 2 * floor(const.code / 64)) * supply_level
  alter vtrim5 dc = $&level

  if const.code > 0
    delete all
  end
  if const.code < 63
    let next = lead_s + (const.code + 1) * dwell - settle_s
    stop when time > $&next
  end
  if const.code = 0
    tran 5p $&tstop 0 10p
  else
    resume
  end
  let code = const.code + 1
end

let gate0 = v(xfe.gate0)
let gate90 = v(xfe.gate90)
let gate180 = v(xfe.gate180)
let gate270 = v(xfe.gate270)
let supply = v(vdd)
set wr_vecnames
set wr_singlescale
wrdata gates.txt gate0 gate90 gate180 gate270 supply v(flo_hz) v(lead_time) v(settle_time) v(period_count)
.endc
.end
