.subckt lna_core_wires gp gn sp sn dp dn vcas vss
* gate straps over 48 fingers, about 40 um of metal2
XCgp gp vss cparasitic c=6f
XCgn gn vss cparasitic c=6f

* source bars out to the ls coils
XCsp sp vss cparasitic c=6f
XCsn sn vss cparasitic c=6f

* drain straps to the ld and cc routing
XCdp dp vss cparasitic c=6f
XCdn dn vss cparasitic c=6f

* shared cascode gate rail
XCvcas vcas vss cparasitic c=4f
.ends lna_core_wires
