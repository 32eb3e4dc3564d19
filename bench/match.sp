input match with the quads held
.include fixture.spice

vdd vdd 0 {vdd}
iref 0 ibias dc 100u
vsp emfp 0 dc 0 ac 0.5
vsn emfn 0 dc 0 ac 0.5 180

* test currents into the lna drains, idle until the tank run
itank_p 0 xfe.xlna.dp dc 0 ac 0
itank_n 0 xfe.xlna.dn dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
alter rhold0 = 50
alter rhold90 = 50
alter rhold180 = 50
alter rhold270 = 50
op
print v(vdd) v(gain_low) > match_mode.txt
ac lin 21 5.15e9 5.35e9
let zin = (v(rfp) - v(rfn)) / (-i(vsp))
wrdata match.txt zin

* tank impedance, differential, with the held quads and the source as loads
alter vsp acmag=0
alter vsn acmag=0
alter itank_p acmag=1
alter itank_n acmag=1
alter itank_n acphase=180
ac lin 281 1e9 15e9
let ztank = v(xfe.xlna.dp) - v(xfe.xlna.dn)
wrdata match_tank.txt ztank
.endc
.end
