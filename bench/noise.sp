noise figure estimate with the quads held
.include fixture.spice

.param pin_dbm=-40
.param emf={sqrt(800e-3*10**(pin_dbm/10))}
.param ftone={flo+20e6}
vdd vdd 0 {vdd}
iref 0 ibias dc 100u
vsp emfp 0 dc 0 ac 1 sin(0 {emf/2} {ftone})
vsn emfn 0 sin(0 {-emf/2} {ftone})
vemf emf_v 0 {emf}
vtone ftone_hz 0 {ftone}

* on-resistance probes, idle until the ac run
iron_p xfe.mp bbip dc 0 ac 0
iron_n xfe.mn bbin dc 0 ac 0

* a looser tolerance than signoff's 1e-4 runs the switching record faster;
* against 3e-4 the estimate at ss_hot and 5.35 ghz moved by 0.01 db and g_c by
* 0.09 db
* klu runs the switching record a fifth faster, and the held runs go back to
* sparse, since klu breaks .noise; the estimate and g_c did not move at ss_hot
.options reltol=1e-3 klu

.control
set wr_vecnames
set wr_singlescale

* switching run for the conversion gain
tran 5p 70n 0 10p
linearize
let vi = v(bbip) - v(bbin)
wrdata noise_gain.txt vi v(emf_v) v(ftone_hz) v(flo_hz)

* hold the quads through the real drivers
option sparse
alter rhold0 = 50
alter rhold90 = 50
alter rhold180 = 50
alter rhold270 = 50
op
print v(vdd) v(xfe.gate0) v(xfe.gate90) v(xfe.gate180) v(xfe.gate270) > noise_hold.txt
let flo = v(flo_hz)
set flo = "$&flo"

* on-resistance of the held i switches
alter vsp acmag=0
alter iron_p acmag=1
alter iron_n acmag=1
ac lin 1 1k 1k
let ron_p = real(v(bbip) - v(xfe.mp))
let ron_n = real(v(bbin) - v(xfe.mn))
print ron_p ron_n >> noise_hold.txt
alter iron_p acmag=0
alter iron_n acmag=0
alter vsp acmag=1

* per-device noise at the quad input, both sidebands
echo "noise at the quad input" > noise_devices.txt
foreach offset -20e6 -10e6 -5e6 -1e6 1e6 5e6 10e6 20e6 -1e5 1e5
  let point = $flo + $offset
  set frequency = "$&point"
  noise v(xfe.mp, xfe.mn) vsp lin 1 $frequency $frequency 1
  echo "point $frequency" >> noise_devices.txt
  print all >> noise_devices.txt
end
.endc
.end
