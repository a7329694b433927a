RHOSA front-end device stress

.include spice/rhosa_analog.spice
.include benches/frontend.inc
.include benches/stress.stim.inc

* At the default tolerance the Miller kicks on the small logic nodes read
* about 60 mV low at ff_cold.
.option reltol=1e-4 klu

.save v(inp) v(inn) v(vdda) v(xana.xboot_p.gate) v(xana.xboot_n.gate)
.tran 1n {stop_time} 0 20n

.control
run
.endc

* Largest voltage across any two terminals of a device, over the record and
* over each case's window
.include benches/stress_figures.inc

.end
