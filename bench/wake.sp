receiver wake from sleep, supply, reference and lo already on
.include fixture.spice
.include reference.spice

* 20 mhz if, so that the tone's amplitude is read in 50 ns windows
.param fif=20e6
.param pin_dbm=-40
.param emf={sqrt(800e-3*10**(pin_dbm/10))}
.param asleep=1
.param wake=20n
vdd vdd 0 {vdd}
vsp emfp 0 sin(0 {emf/2} {frf})
vsn emfn 0 sin(0 {-emf/2} {frf})
vwake wake_s 0 {wake}

* as in the start-up deck
.options reltol=1e-3 method=trap klu

.control
set wr_vecnames
set wr_singlescale
save bbip bbin vdd xfe.gate0 xfe.gate90 xfe.gate180 xfe.gate270 xfe.mp xfe.mn xfe.vcm frf_hz flo_hz wake_s
tran 5p 350n 0 10p
linearize
let vi = v(bbip) - v(bbin)
wrdata wake.txt vi v(vdd) v(xfe.gate0) v(xfe.gate90) v(xfe.gate180) v(xfe.gate270) v(xfe.mp) v(xfe.mn) v(xfe.vcm) v(frf_hz) v(flo_hz) v(wake_s)
.endc
.end
