lna core voltage gain into its tank
.include ../../circuit/lna.spice
.include ../../circuit/lna_bias.spice
.include ../../circuit/lna_bias_wires.spice

vdd vdd 0 {vdd}
iref 0 ibias 100u

vsp emfp 0 dc 0 ac 0.5
vsn emfn 0 dc 0 ac 0.5 180
R1 emfp rfp 50
R2 emfn rfn 50

* quad stand-in, the 1.2 ron per side that the quad block bench measures at tt
Rlp mp vcm 181
Rln mn vcm 181
Cqp mp 0 50f
Cqn mn 0 50f

xlna rfp rfn biasp biasn vcas mp mn vcm 0 vdd 0 lna
xbias ibias biasp biasn vcas vcm vdd vdd 0 lna_bias
xbiaswires ibias biasp biasn vcas vcm vdd 0 lna_bias_wires

.control
ac lin 1 5.25e9 5.25e9
let vgate = v(xlna.gp) - v(xlna.gn)
let vdrain = v(xlna.dp) - v(xlna.dn)
let core = db(vdrain / vgate)
let place = db((v(mp) - v(mn)) / 0.5)
echo "core_gain_db = $&core"
echo "place_gain_db = $&place"
.endc
.end
