lna block bench
.include ../../circuit/lna.spice
.include ../../circuit/lna_bias.spice
.include ../../circuit/lna_bias_wires.spice
.option sparse

vdd vdd 0 {vdd}
iref 0 ibias 100u

* rf source, 290 k whatever the corner temperature
* ngspice-45 adds tnom (27 c) to a resistor's instance temp in its noise, so
* temp=-10.15 gives 290 k where temp=16.85 would give 317 k
vsp emfp 0 dc 0 ac 0.5
vsn emfn 0 dc 0 ac 0.5 180
R1 emfp rfp 50 temp=-10.15
R2 emfn rfn 50 temp=-10.15

* quad stand-in, 0.84 ron per side
Rlp mp vcm 126
Rln mn vcm 126
Cqp mp 0 50f
Cqn mn 0 50f

* test currents for the output impedance
iop 0 mp dc 0 ac 0
ion 0 mn dc 0 ac 0

xlna rfp rfn biasp biasn vcas mp mn vcm 0 vdd 0 lna
xbias ibias biasp biasn vcas vcm vdd vdd 0 lna_bias
xbiaswires ibias biasp biasn vcas vcm vdd 0 lna_bias_wires

.control
op
let idd = -i(vdd)*1e3
let vds = v(xlna.xcore.cp) - v(xlna.sp)
let vcmv = v(vcm)
echo "idd_ma = $&idd"
echo "vds_m1_v = $&vds"
echo "vcm_v = $&vcmv"

* band: match and gain in place, e = 1
ac lin 21 5.15e9 5.35e9
let zin = (v(rfp) - v(rfn)) / (-i(vsp))
let s11 = db((zin - 100) / (zin + 100))
let s11max = vecmax(s11)
let gain = db((v(mp) - v(mn)) / 0.5)
let glo = gain[0]
let gmid = gain[10]
let ghi = gain[20]
echo "s11_db = $&s11max"
echo "gain_db = $&gmid"
echo "gain_lo_db = $&glo"
echo "gain_hi_db = $&ghi"

* noise factor at the quad input, stand-in load left out
noise v(mp,mn) vsp lin 1 5.25e9 5.25e9 1
setplot noise1
let nsource = onoise_r1^2 + onoise_r2^2
let nload = onoise_rlp^2 + onoise_rln^2
let frf = (onoise_spectrum^2 - nload) / nsource
let frfdb = 10*log10(frf)
echo "f_rf_db = $&frfdb"
let hsq = (onoise_spectrum / inoise_spectrum)^2
let frfcheck = 10*log10((onoise_spectrum^2 - nload) / (2 * 4 * 1.380649e-23 * 290 * 50 * hsq))
echo "f_rf_check_db = $&frfcheck"

* output impedance, differential: loaded q from its bandwidth
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @iop[acmag] = 1
alter @ion[acmag] = 1
alter @ion[acphase] = 180
ac lin 561 1e9 15e9
let zdm = mag(v(mp) - v(mn))
meas ac zpk max zdm
meas ac flo when zdm = 'zpk/sqrt(2)' rise=last
meas ac fhi when zdm = 'zpk/sqrt(2)' fall=last
let qload = sqrt(flo * fhi) / (fhi - flo)
echo "q_loaded = $&qload"

* stability: least real part over 0.1 to 20 ghz, quad nodes without the stand-in
alter rlp = 1e12
alter rln = 1e12
ac dec 40 0.1e9 20e9
let zodm = vecmin(real(v(mp) - v(mn)))
echo "zout_dm_re_min = $&zodm"
alter @ion[acphase] = 0
ac dec 40 0.1e9 20e9
let zocm = vecmin(real(v(mp) + v(mn)))
echo "zout_cm_re_min = $&zocm"

* input with the stand-in back on the quad nodes
alter rlp = 126
alter rln = 126
alter @iop[acmag] = 0
alter @ion[acmag] = 0
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
ac dec 40 0.1e9 20e9
let zicm = vecmin(real(v(rfp) / (-i(vsp))))
echo "zin_cm_re_min = $&zicm"
alter @vsn[acphase] = 180
ac dec 40 0.1e9 20e9
let zidm = vecmin(real((v(rfp) - v(rfn)) / (-i(vsp))))
echo "zin_dm_re_min = $&zidm"
.endc
.end
