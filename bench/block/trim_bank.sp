phase trim banks, capacitance at one port of a q bank and an i bank at every code
.include ../../circuit/phase_trim.spice
.include ../../circuit/trim_complement.spice

.param flo=5.25e9
.param trim_code=0

vdd vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
xcode trim0 trim1 trim2 trim3 trim4 trim5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 vdd 0 trim_complement

* each pair of ports at the lo ports' dc, 0 v, driven in antiphase for the
* admittance of one port
vport_q port_q 0 dc 0 ac 1
vport_qn port_qn 0 dc 0 ac 1 180
vport_i port_i 0 dc 0 ac 1
vport_in port_in 0 dc 0 ac 1 180
* the hold level at about vcm
vhold hold 0 {vdd/4}
xbank_q port_q port_qn trim0 trim1 trim2 trim3 trim4 trim5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 0 hold hold 0 phase_trim
xbank_i port_i port_in trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 hold 0 phase_trim
vflo flo_hz 0 {flo}

.control
set num_threads=1
op
let supply = v(vdd)
let f = v(flo_hz)
setplot const
let code = 0
while code < 64
  let bit = 1
  let k = 0
  while k < 6
    let level = (floor(code / bit) - 2 * floor(code / (2 * bit))) * op1.supply
    if k = 0
      alter vtrim0 dc = $&level
    end
    if k = 1
      alter vtrim1 dc = $&level
    end
    if k = 2
      alter vtrim2 dc = $&level
    end
    if k = 3
      alter vtrim3 dc = $&level
    end
    if k = 4
      alter vtrim4 dc = $&level
    end
    if k = 5
      alter vtrim5 dc = $&level
    end
    let bit = bit * 2
    let k = k + 1
  end
  ac lin 1 $&op1.f $&op1.f
  let cq = -imag(i(vport_q)) / (2 * pi * frequency)
  let ci = -imag(i(vport_i)) / (2 * pi * frequency)
  echo "code $&const.code $&cq $&ci"
  destroy
  setplot const
  let code = code + 1
end
.endc
.end
