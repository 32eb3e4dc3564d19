terminal voltages of the lo chains and trim banks at the centre and both end codes
.include fixture.spice
.include stress_nodes.spice

vdd vdd 0 {vdd}
iref 0 ibias dc 100u
vsp emfp 0 0
vsn emfn 0 0

* the conversion bench's integration and tolerances
.options method=trap klu reltol=3e-4

* Each code runs from its own operating point, where the banks' plates already
* sit at their hold levels, and is read from 20 to 30 ns, after the lo chains'
* coupled stages have settled.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save $record

foreach code 32 0 63
  alterparam trim_code=$code
  reset
  tran 5p 30n 20n
  wrdata stress_{$code}.txt $record
end
.endc
.end
