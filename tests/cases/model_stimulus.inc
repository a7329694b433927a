* Stimulus case for the model's reader: a 1 Vppd sine at 250 kHz from 1 us
vsine_inp sine_inp 0 sin(0 0.25 250000 1e-06)
vsine_inn sine_inn 0 sin(0 -0.25 250000 1e-06)
.control
set sample_times = ( 1.998e-06 2.998e-06 3.998e-06 )
.endc
