lna with both quads held off through their drivers
.include ../../circuit/frontend.spice

.param frf=5.25e9
.param spacing=20e6
.param pin_dbm=-25
.param emf={sqrt(800e-3*10**(pin_dbm/10))}
.param gain_low=0
.param tones=1
vdd vdd 0 {vdd}
iref 0 ibias dc 100u
ven en 0 {vdd}
vgain gain_low 0 {gain_low*vdd}

* two tones spacing apart about frf, each at pin_dbm, and the ac drive
vsp1 emfp tonep dc 0 ac 0.5 sin(0 {emf/2} {frf-spacing/2})
vsp2 tonep 0 sin(0 {emf/2} {frf+spacing/2})
vsn1 emfn tonen dc 0 ac 0.5 180 sin(0 {-emf/2} {frf-spacing/2})
vsn2 tonen 0 sin(0 {-emf/2} {frf+spacing/2})
rsp emfp rfp 50
rsn emfn rfn 50

* trim at its centre code, 32
xfe vdd 0 rfp rfn ibias lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn en gain_low
+ 0 0 0 0 0 vdd frontend
xload_ip bbip 0 cap_cmim w=44.72u l=44.72u
xload_in bbin 0 cap_cmim w=44.72u l=44.72u
xload_qp bbqp 0 cap_cmim w=44.72u l=44.72u
xload_qn bbqn 0 cap_cmim w=44.72u l=44.72u

* lo ports at rest behind 50 ohm, every driver input high, so all gates are low
rlo0 lo0 0 50
rlo90 lo90 0 50
rlo180 lo180 0 50
rlo270 lo270 0 50
rhold0 xfe.drive0 vdd 50
rhold90 xfe.drive90 vdd 50
rhold180 xfe.drive180 vdd 50
rhold270 xfe.drive270 vdd 50

* test currents into the tank and the quad nodes, idle until their ac runs
itank_p 0 xfe.xlna.dp dc 0 ac 0
itank_n 0 xfe.xlna.dn dc 0 ac 0 180
iquad_p 0 xfe.mp dc 0 ac 0
iquad_n 0 xfe.mn dc 0 ac 0 180

vspacing spacing_hz 0 {spacing}
vfrf frf_hz 0 {frf}
vemf emf_v 0 {emf}
vtones tones_run 0 {tones}

* klu runs the tones a fifth faster; gm, a3 and its angle did not move at ss_cold.
* Trapezoidal integration moved a3 from -5.37 to -8.00 per v2 and its angle from 47
* to 13 deg there, so the block stays on gear.
.options klu

.control
set wr_vecnames
set wr_singlescale
op
let vcm = v(xfe.vcm)
let supply = v(vdd)
let reference = v(ibias)
let gates = vecmax(abs(v(xfe.gate0)) + abs(v(xfe.gate90)) + abs(v(xfe.gate180)) + abs(v(xfe.gate270)))
print vcm supply reference gates > lna_op.txt
let run = v(tones_run)
set tones = $&run

* source drive, then each test current alone
ac lin 101 4.75e9 5.75e9
let vport = v(rfp) - v(rfn)
let vtank = v(xfe.xlna.dp) - v(xfe.xlna.dn)
let vquad = v(xfe.mp) - v(xfe.mn)
let iport = -i(vsp1)
wrdata lna_source.txt vport vtank vquad iport
alter vsp1 acmag=0
alter vsn1 acmag=0
alter itank_p acmag=1
alter itank_n acmag=1
ac lin 101 4.75e9 5.75e9
let vtank = v(xfe.xlna.dp) - v(xfe.xlna.dn)
let vquad = v(xfe.mp) - v(xfe.mn)
wrdata lna_tank.txt vtank vquad
alter itank_p acmag=0
alter itank_n acmag=0
alter iquad_p acmag=1
alter iquad_n acmag=1
ac lin 101 4.75e9 5.75e9
let vtank = v(xfe.xlna.dp) - v(xfe.xlna.dn)
let vquad = v(xfe.mp) - v(xfe.mn)
wrdata lna_quad.txt vtank vquad
ac lin 1 1e6 1e6
let vquad = v(xfe.mp) - v(xfe.mn)
wrdata lna_bias.txt vquad

* two tones, 10 ns to settle and one 50 ns beat period, left out with tones=0
if $tones > 0
  save rfp rfn xfe.mp xfe.mn spacing_hz frf_hz emf_v
  tran 2p 60n 0 5p
  linearize
  let vport = v(rfp) - v(rfn)
  let vquad = v(xfe.mp) - v(xfe.mn)
  wrdata lna_tones.txt vport vquad v(spacing_hz) v(frf_hz) v(emf_v)
end
.endc
.end
