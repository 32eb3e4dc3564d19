.subckt lna_bias_wires ibias biasp biasn vcas vcm vdd vss
XCibias ibias vss cparasitic c=3f
* gate feeds run to the input coils
XCbiasp biasp vss cparasitic c=5f
XCbiasn biasn vss cparasitic c=5f
XCvcas vcas vss cparasitic c=5f
* vcm fans out to four rb and the baseband
XCvcm vcm vss cparasitic c=8f
.ends lna_bias_wires
