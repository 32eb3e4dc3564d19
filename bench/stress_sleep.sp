terminal voltages of the lo chains and trim banks in sleep with the lo running
.include fixture.spice
.include stress_nodes.spice
.include reference.spice

.param asleep=1
vdd vdd 0 {vdd}
vsp emfp 0 0
vsn emfn 0 0

* At code 0 the q ports carry no trim unit and the i ports all 64, the lightest
* and the heaviest lo load of any code, so that one record holds both.
.param trim_code=0

.options method=trap klu reltol=3e-4

* The record starts from the sleep operating point and is read from 20 to 30 ns.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save $record
tran 5p 30n 20n
wrdata stress_0.txt $record
.endc
.end
