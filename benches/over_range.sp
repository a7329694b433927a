RHOSA front-end device stress with the inputs beyond full scale

.include spice/rhosa_analog.spice
.include benches/frontend.inc
.include benches/over_range.stim.inc

* The same tolerance as the stress bench, for the Miller kicks at ff_cold
.option reltol=1e-4 klu

.save v(inp) v(inn) v(vdda) v(xana.xboot_p.gate) v(xana.xboot_n.gate)
.tran 1n {stop_time} 0 20n

.control
run
.endc

.include benches/stress_figures.inc

.end
