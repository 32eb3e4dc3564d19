.include coil.spice
.include lna_core.spice
.include gain_step.spice
.include gain_step_wires.spice

.subckt lna rfp rfn biasp biasn vcas mp mn vcm gain_low vdd vss
* input dc blocks, 3 pf
XCinp rfp biasp cap_cmim w=45u l=45u
XCinn rfn biasn cap_cmim w=45u l=45u

* input match to 50 ohm per side
XLgp biasp gp coil l=4.8n
XLgn biasn gn coil l=4.8n
XLsp sp vss coil l=0.2n
XLsn sn vss coil l=0.2n

Xcore gp gn sp sn dp dn vcas vss lna_core

* gate-source mims, 80 ff, bring the input resonance back to the band with the
* smaller input pair. The value centres the match between the extracted gate
* capacitance and the kit's pre-layout estimate, about 33 ff more a side, which
* the extraction may miss inside the device.
XCgsp gp sp cap_cmim w=7.3u l=7.3u
XCgsn gn sn cap_cmim w=7.3u l=7.3u

* tank at 5.25 ghz, 0.27 pf across each ld
* a large ld keeps the coil's own loss small beside the quads' 0.84 ron
XLdp dp vdd coil l=2.5n
XLdn dn vdd coil l=2.5n
XCexp dp vdd cap_cmim w=13.3u l=13.3u
XCexn dn vdd cap_cmim w=13.3u l=13.3u

* 177 ohm across each tank keeps the quad-node swing, and so the compression point,
* from following r_on over the corners. its noise at the output is about 1 % of the source's.
XRdp dp vdd vss rppd w=2u l=1.1u b=0
XRdn dn vdd vss rppd w=2u l=1.1u b=0

* low-gain shunt
Xstep dp dn gain_low vdd vss gain_step
Xstep_wires dp dn gain_low vdd vss gain_step_wires

* coupling to the quads, 1.9 pf
XCcp dp mp cap_cmim w=36u l=36u
XCcn dn mn cap_cmim w=36u l=36u

* quad bias, 5 kohm, 40 ns with cc and the 6 pf behind the quads
XRbp mp vcm vss rppd w=0.5u l=9.6u b=0
XRbn mn vcm vss rppd w=0.5u l=9.6u b=0
.ends lna
