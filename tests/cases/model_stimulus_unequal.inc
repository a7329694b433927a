* Stimulus case: the two sides carry sines of different size
vsine_inp sine_inp 0 sin(0 0.25 250000 1e-06)
vsine_inn sine_inn 0 sin(0 -0.2 250000 1e-06)
.control
set sample_times = ( 1.998e-06 2.998e-06 3.998e-06 )
.endc
