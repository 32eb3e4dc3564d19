i/q phase trim sweep, the quad gates at every code in one record
.include ../fixture.spice

* the lo of the conversion and trim_reach records, no rf signal
.param fif=20e6
vdd vdd 0 {vdd}
iref 0 ibias dc 100u
vsp emfp 0 0
vsn emfn 0 0

* code schedule
* Codes 0 to 63 in turn, code 0 from the operating point, each read over the last
* periods lo periods before the next code. A change that flips the code's bits up
* to weight w waits settle plus w times settle_unit, while the plates of the
* flipped weights move between vss and vcm through their 100 kohm holds and the lo
* chains' coupled stages re-centre behind them.
.param lead=15n
.param settle=4n
.param settle_unit=1.25n
.param periods=3
.csparam supply_level={vdd}
.csparam lead_s={lead}
.csparam settle_s={settle}
.csparam settle_unit_s={settle_unit}
.csparam window_s={periods*tlo}
vperiods period_count 0 {periods}

* the conversion bench's integration and tolerances
.options method=trap klu reltol=3e-4

.control
set num_threads=1
save xfe.gate0 xfe.gate90 xfe.gate180 xfe.gate270 vdd trim0 trim1 trim2 trim3 trim4 trim5 flo_hz period_count
let tstop = lead_s + 64 * window_s + 63 * settle_s + 192 * settle_unit_s + 10p
let finish = lead_s + window_s
let weight = 1
let index = 0
while index < 64
  let level = (floor(const.index / 1) - 2 * floor(const.index / 2)) * supply_level
  alter vtrim0 dc = $&level
  let level = (floor(const.index / 2) - 2 * floor(const.index / 4)) * supply_level
  alter vtrim1 dc = $&level
  let level = (floor(const.index / 4) - 2 * floor(const.index / 8)) * supply_level
  alter vtrim2 dc = $&level
  let level = (floor(const.index / 8) - 2 * floor(const.index / 16)) * supply_level
  alter vtrim3 dc = $&level
  let level = (floor(const.index / 16) - 2 * floor(const.index / 32)) * supply_level
  alter vtrim4 dc = $&level
  let level = (floor(const.index / 32) - 2 * floor(const.index / 64)) * supply_level
  alter vtrim5 dc = $&level

  if const.index > 0
    delete all
  end
  if const.index < 63
    stop when time > $&const.finish
  end
  if const.index = 0
    tran 5p $&tstop 0 10p
  else
    resume
  end

  let index = const.index + 1
  let weight = 1
  while floor(const.index / (2 * const.weight)) * 2 * const.weight = const.index
    let weight = const.weight * 2
  end
  let finish = const.finish + settle_s + const.weight * settle_unit_s + window_s
end

let gate0 = v(xfe.gate0)
let gate90 = v(xfe.gate90)
let gate180 = v(xfe.gate180)
let gate270 = v(xfe.gate270)
let supply = v(vdd)
let code = floor((v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4) + 32 * v(trim5)) / supply + 0.5)
set wr_vecnames
set wr_singlescale
wrdata gates.txt gate0 gate90 gate180 gate270 supply code v(flo_hz) v(period_count)
.endc
.end
