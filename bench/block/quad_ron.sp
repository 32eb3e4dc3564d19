quad on-resistance, one switch held on at vcm with the baseband loads

.param vcm=0.3 vstep=20m

vdd vdd 0 {vdd}

* lop at vdd and lon at vss, so Ma (inp to outp) and Mb (inn to outn) conduct
* only Ma carries current, vstep centred on vcm
vinp inp 0 {vcm+vstep/2}
vinn inn 0 {vcm}
voutp outp 0 {vcm-vstep/2}
voutn outn 0 {vcm}
Xquad inp inn vdd 0 outp outn 0 mixer_quad

* 3 pF cap_cmim loads of the baseband filter
XCp outp 0 cap_cmim w=44.7u l=44.7u
XCn outn 0 cap_cmim w=44.7u l=44.7u

.control
op
let ron = (v(inp)-v(outp))/i(voutp)
echo "ron_ohm = $&ron"
.endc
.end
