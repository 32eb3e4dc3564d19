lo leakage at the rf input
.include fixture.spice

* lo at 5.25 ghz, no rf signal
.param fif=0
vdd vdd 0 {vdd}
iref 0 ibias dc 100u
vsp emfp 0 0
vsn emfn 0 0

* trapezoidal integration; against gear the worst of the 20 samples at tt moved by
* 0.006 db and the best by 0.04 db, and klu left them as they were
.options method=trap klu

.control
set wr_vecnames
set wr_singlescale
tran 2p 8n 0 5p
linearize
wrdata leakage.txt v(rfp) v(rfn) v(flo_hz)
.endc
.end
