quad block, I and Q quads switching at 5.245 GHz

.param flo=5.245e9 frf=5.25e9 tlo={1/flo} tedge=20p
.param pw={tlo/2-tedge} arf=25m vcmdc=0.3

vdd vdd 0 {vdd}
vcm vcm 0 {vcmdc}

* four-phase lo, 50 % duty at the 50 % points
* lo180 and lo270 start high so that every output has a dc path in the operating point
vlo0 lo0s 0 pulse(0 {vdd} 0 {tedge} {tedge} {pw} {tlo})
vlo90 lo90s 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {pw} {tlo})
vlo180 lo180s 0 pulse({vdd} 0 0 {tedge} {tedge} {pw} {tlo})
vlo270 lo270s 0 pulse({vdd} 0 {tlo/4} {tedge} {tedge} {pw} {tlo})
rlo0 lo0s lo0 10
rlo90 lo90s lo90 10
rlo180 lo180s lo180 10
rlo270 lo270s lo270 10

* rf drive and coupling
vrfp rfsp 0 sin(0 {arf} {frf} 0 0 0)
vrfn rfsn 0 sin(0 {arf} {frf} 0 0 180)
XCcp rfsp inap cap_cmim w=25.8u l=25.8u
XCcn rfsn inan cap_cmim w=25.8u l=25.8u
XRbp inap vcm 0 rhigh w=0.5u l=6.1u b=0
XRbn inan vcm 0 rhigh w=0.5u l=6.1u b=0

* input current probes
vip inap inp 0
vin inan inn 0

* quads with their loads
Xqi inp inn lo0 lo180 bbip bbin 0 mixer_quad
Xqq inp inn lo90 lo270 bbqp bbqn 0 mixer_quad
XCip bbip 0 cap_cmim w=44.7u l=44.7u
XCin bbin 0 cap_cmim w=44.7u l=44.7u
XCqp bbqp 0 cap_cmim w=44.7u l=44.7u
XCqn bbqn 0 cap_cmim w=44.7u l=44.7u

* held quad for r_on, 20 mV across one on switch centred on vcm
vhp hinp 0 {vcmdc+10m}
vhn hinn 0 {vcmdc}
vho houtp 0 {vcmdc-10m}
vhm houtn 0 {vcmdc}
Xheld hinp hinn vdd 0 houtp houtn 0 mixer_quad

.control
set num_threads=1
save v(inp) v(inn) i(vip) i(vin) v(bbip) v(bbin) v(bbqp) v(bbqn) i(vho)

op
let ron = 0.02/i(vho)
echo "ron_ohm = $&ron"
set ron_held = $&ron

tran 1p 220n 20n 2p
linearize v(inp) v(inn) i(vip) i(vin) v(bbip) v(bbin) v(bbqp) v(bbqn)

* single-bin dft over the whole 200 ns record
let w_rf = 2*pi*5.25e9
let w_if = 2*pi*(5.25e9-5.245e9)
let vrf = v(inp)-v(inn)
let irf = i(vip)-i(vin)
let vi = v(bbip)-v(bbin)
let vq = v(bbqp)-v(bbqn)
let vrf_c = mean(vrf*cos(w_rf*time))
let vrf_s = -mean(vrf*sin(w_rf*time))
let irf_c = mean(irf*cos(w_rf*time))
let irf_s = -mean(irf*sin(w_rf*time))
let vi_c = mean(vi*cos(w_if*time))
let vi_s = -mean(vi*sin(w_if*time))
let vq_c = mean(vq*cos(w_if*time))
let vq_s = -mean(vq*sin(w_if*time))

let arf_in = 2*sqrt(vrf_c^2+vrf_s^2)
let ai = 2*sqrt(vi_c^2+vi_s^2)
let aq = 2*sqrt(vq_c^2+vq_s^2)
let conv_i = ai/arf_in
let conv_q = aq/arf_in
let conv_i_db = 20*log10(conv_i)
let conv_q_db = 20*log10(conv_q)

* per-side shunt from the in-phase part of the differential input current
let rshunt = (vrf_c^2+vrf_s^2)/(irf_c*vrf_c+irf_s*vrf_s)
let ratio = rshunt/$ron_held

let phase_i = 180/pi*atan(vi_s/vi_c) + 180*(vi_c lt 0)
let phase_q = 180/pi*atan(vq_s/vq_c) + 180*(vq_c lt 0)
let dphase = phase_q-phase_i
let iq = dphase - 360*(dphase gt 180) + 360*(dphase le -180)

echo "rf_in_v = $&arf_in"
echo "conv_i = $&conv_i"
echo "conv_q = $&conv_q"
echo "conv_i_db = $&conv_i_db"
echo "conv_q_db = $&conv_q_db"
echo "rshunt_ohm = $&rshunt"
echo "rshunt_per_ron = $&ratio"
echo "iq_phase_deg = $&iq"
.endc
.end
