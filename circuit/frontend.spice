.include lna.spice
.include lna_bias.spice
.include lna_bias_wires.spice
.include lo_amp.spice
.include lo_amp_wires.spice
.include lo_driver.spice
.include lo_driver_wires.spice
.include mixer_quad.spice
.include phase_trim.spice
.include phase_trim_wires.spice
.include trim_complement.spice

.subckt frontend vdd vss rfp rfn ibias lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn en gain_low
+ trim0 trim1 trim2 trim3 trim4 trim5

* bias and lna
xbias ibias biasp biasn vcas vcm en vdd vss lna_bias
xbias_wires ibias biasp biasn vcas vcm vdd vss lna_bias_wires
xlna rfp rfn biasp biasn vcas mp mn vcm gain_low vdd vss lna

* lo buffers
xamp0 lo0 drive0 en vdd vss lo_amp
xamp0_wires lo0 drive0 vdd vss lo_amp_wires
xdriver0 drive0 gate0 en vdd vss lo_driver
xdriver0_wires drive0 gate0 vdd vss lo_driver_wires
xamp90 lo90 drive90 en vdd vss lo_amp
xamp90_wires lo90 drive90 vdd vss lo_amp_wires
xdriver90 drive90 gate90 en vdd vss lo_driver
xdriver90_wires drive90 gate90 vdd vss lo_driver_wires
xamp180 lo180 drive180 en vdd vss lo_amp
xamp180_wires lo180 drive180 vdd vss lo_amp_wires
xdriver180 drive180 gate180 en vdd vss lo_driver
xdriver180_wires drive180 gate180 vdd vss lo_driver_wires
xamp270 lo270 drive270 en vdd vss lo_amp
xamp270_wires lo270 drive270 vdd vss lo_amp_wires
xdriver270 drive270 gate270 en vdd vss lo_driver
xdriver270_wires drive270 gate270 vdd vss lo_driver_wires

* quads
xquad_i mp mn gate0 gate180 bbip bbin vss mixer_quad
xquad_q mp mn gate90 gate270 bbqp bbqn vss mixer_quad

* baseband bleeds to vcm, about 1 megohm
* with the lo idle the quad gates rest near 0.5 v and all eight switches are off,
* so without these the baseband outputs float on leakage and the operating point fails
xbleed_ip bbip vcm vss rhigh w=0.5u l=310u b=0
xbleed_in bbin vcm vss rhigh w=0.5u l=310u b=0
xbleed_qp bbqp vcm vss rhigh w=0.5u l=310u b=0
xbleed_qn bbqn vcm vss rhigh w=0.5u l=310u b=0

* i/q phase trim on the lo ports, one bank on each antiphase pair
* The q bank follows the code and the i bank its complement plus the fixed unit,
* so q minus i is 2 code - 64 units and code 32 loads the four ports alike. Both
* hold their off plates at vcm. The banks come last, so that the devices above
* keep their mismatch draws.
xcode trim0 trim1 trim2 trim3 trim4 trim5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 vdd vss trim_complement
xtrim_i lo0 lo180 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss vcm vss phase_trim
xtrim_q lo90 lo270 trim0 trim1 trim2 trim3 trim4 trim5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 vss vcm vcm vss phase_trim
xtrim0_wires lo0 vdd vss phase_trim_wires
xtrim180_wires lo180 vdd vss phase_trim_wires
xtrim90_wires lo90 vdd vss phase_trim_wires
xtrim270_wires lo270 vdd vss phase_trim_wires

.ends frontend
